v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sallen-Key filter} 0 -400 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 0 -275 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} 0 -250 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 0 -225 0 0 {name=p_OUT lab=OUT}
C {devices/ipin.sym} 0 -200 0 0 {name=p_IB lab=IB}
T {Class-4 ladder, beta from RF and RG} 200 -120 0 0 0.3 0.3 {}
C {filter_network.sym} 300 0 0 0 {name=xnet}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1 sel=true lab=IN}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l2 sel=true lab=OUT}
C {devices/lab_pin.sym} 380 20 0 1 {name=l3 sel=true lab=PLUS}
C {devices/lab_pin.sym} 380 40 0 1 {name=l4 sel=true lab=MINUS}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l5 sel=true lab=VDD}
C {devices/lab_pin.sym} 300 70 0 0 {name=l6 sel=true lab=VSS}
T {Two-stage Miller op-amp} 600 -120 0 0 0.3 0.3 {}
C {opamp.sym} 700 0 0 0 {name=xamp}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l7 sel=true lab=VDD}
C {devices/lab_pin.sym} 700 80 0 0 {name=l8 sel=true lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sel=true lab=PLUS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 sel=true lab=MINUS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l11 sel=true lab=OUT}
C {devices/lab_pin.sym} 660 80 0 0 {name=l12 sel=true lab=IB}
