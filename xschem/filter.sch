v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sallen-Key filter} -100 -320 0 0 0.6 0.6 {}
T {Class-4 ladder, beta from RF and RG} 180 -120 0 0 0.3 0.3 {}
C {filter_network.sym} 300 0 0 0 {name=xnet}
T {Two-stage Miller op-amp} 640 -120 0 0 0.3 0.3 {}
C {opamp.sym} 700 0 0 0 {name=xamp}
N -100 -200 300 -200 {}
N -100 240 300 240 {}
N 0 0 220 0 {}
N 300 -200 300 -70 {}
N 300 -200 700 -200 {}
N 300 240 700 240 {}
N 300 70 300 240 {}
N 380 -20 440 -20 {}
N 380 20 500 20 {}
N 380 40 540 40 {}
N 440 -140 440 -20 {}
N 440 -140 880 -140 {}
N 500 -30 500 20 {}
N 500 -30 620 -30 {}
N 540 30 540 40 {}
N 540 30 620 30 {}
N 560 160 660 160 {}
N 660 80 660 160 {}
N 700 -200 700 -80 {}
N 700 80 700 240 {}
N 780 0 880 0 {}
N 880 -140 880 0 {}
N 880 0 1000 0 {}
C {devices/iopin.sym} -100 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1000 0 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 560 160 0 0 {name=p5 lab=IB}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l6 sig_type=std_logic lab=PLUS}
C {devices/lab_pin.sym} 540 40 0 1 {name=l7 sig_type=std_logic lab=MINUS}
N 250 70 250 110 {}
N 100 110 250 110 {}
C {devices/ipin.sym} 100 110 0 0 {name=p6 lab=TRIM0}
N 260 70 260 130 {}
N 100 130 260 130 {}
C {devices/ipin.sym} 100 130 0 0 {name=p7 lab=TRIM1}
N 270 70 270 150 {}
N 100 150 270 150 {}
C {devices/ipin.sym} 100 150 0 0 {name=p8 lab=TRIM2}
N 280 70 280 170 {}
N 100 170 280 170 {}
C {devices/ipin.sym} 100 170 0 0 {name=p9 lab=TRIM3}
T {TRIM from the trim register} 0 180 0 0 0.2 0.2 {}
