v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -60 -60 -60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -30 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 30 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
L 4 -80 30 -60 30 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0 80 0 {}
B 5 -42.5 77.5 -37.5 82.5 {name=IB dir=in}
L 4 -40 50 -40 80 {}
T {+} -52 -42 0 0 0.25 0.25 {}
T {-} -52 18 0 0 0.25 0.25 {}
T {VDD} 4 -78 0 0 0.15 0.15 {}
T {VSS} 4 64 0 0 0.15 0.15 {}
T {INP} -78 -44 0 0 0.15 0.15 {}
T {INN} -78 16 0 0 0.15 0.15 {}
T {OUT} 64 -14 0 0 0.15 0.15 {}
T {IB} -36 64 0 0 0.15 0.15 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} 20 -55 0 0 0.2 0.2 {}
