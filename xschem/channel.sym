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
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 -80 0 -60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=WAKE dir=out}
L 4 60 0 80 0 {}
T {IN} -55 -7 0 0 0.15 0.15 {}
T {WAKE} 55 -7 0 1 0.15 0.15 {}
T {@symname} -25 -25 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
