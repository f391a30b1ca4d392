v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 -80 0 -60 0 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=PLUS dir=inout}
L 4 60 20 80 20 {}
B 5 77.5 37.5 82.5 42.5 {name=MINUS dir=inout}
L 4 60 40 80 40 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
B 5 -52.5 67.5 -47.5 72.5 {name=TRIM0 dir=in}
L 4 -50 50 -50 70 {}
T {0} -53 36 0 0 0.1 0.1 {}
B 5 -42.5 67.5 -37.5 72.5 {name=TRIM1 dir=in}
L 4 -40 50 -40 70 {}
T {1} -43 36 0 0 0.1 0.1 {}
B 5 -32.5 67.5 -27.5 72.5 {name=TRIM2 dir=in}
L 4 -30 50 -30 70 {}
T {2} -33 36 0 0 0.1 0.1 {}
B 5 -22.5 67.5 -17.5 72.5 {name=TRIM3 dir=in}
L 4 -20 50 -20 70 {}
T {3} -23 36 0 0 0.1 0.1 {}
T {TRIM} -58 24 0 0 0.12 0.12 {}
T {IN} -55 -5 0 0 0.15 0.15 {}
T {OUT} 55 -25 0 1 0.15 0.15 {}
T {PLUS} 55 15 0 1 0.15 0.15 {}
T {MINUS} 55 35 0 1 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
