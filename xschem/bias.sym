v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} -10 60 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_OPAMP dir=out}
L 4 80 -40 60 -40 {}
T {IB_OPAMP} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=IB_TRACKER dir=out}
L 4 80 0 60 0 {}
T {IB_TRACKER} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=IB_SLICER dir=out}
L 4 80 40 60 40 {}
T {IB_SLICER} 55 34 0 1 0.2 0.2 {}
T {bias} 10 85 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
