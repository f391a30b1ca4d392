v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
L 4 -80 -20 -60 -20 {}
T {IN} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=THR dir=out}
L 4 80 0 60 0 {}
T {THR} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IB dir=in}
L 4 -80 20 -60 20 {}
T {IB} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TEST dir=in}
L 4 -80 40 -60 40 {}
T {TEST} -55 34 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=ATEST dir=out}
L 4 80 40 60 40 {}
T {ATEST} 55 34 0 1 0.2 0.2 {}
T {tracker} 10 65 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
