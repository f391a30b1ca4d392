v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp} 0 -460 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MB
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=p1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 300 0 0 {name=p2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 330 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=p4 sig_type=std_logic lab=VSS}
T {0.5 uA diode, unit 4/8} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT
L=8
W=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=p5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=p6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 330 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {16 units: 8 uA tail} 240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=M1
L=2
W=500
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=p9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 60 0 0 {name=p10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 90 0 1 {name=p11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 60 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {1000 um2: 1/f, offset; lvt for input range} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M2
L=2
W=500
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 1 {name=p13 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 480 60 0 0 {name=p14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 90 0 1 {name=p15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 60 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {1000 um2: 1/f, offset; lvt for input range} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M3
L=4
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 -230 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p20 sig_type=std_logic lab=VDD}
T {W/L 4: low noise, saturates at fast_hot} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M4
L=4
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=p21 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -230 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=p24 sig_type=std_logic lab=VDD}
T {matches M3} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M6
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 1 {name=p25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 -200 0 0 {name=p26 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 920 -230 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -200 0 1 {name=p28 sig_type=std_logic lab=VDD}
T {gm6 for second pole, Vsg keeps M4 saturated} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M7
L=8
W=4
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 1 {name=p29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 880 300 0 0 {name=p30 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 330 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {12 units: 6 uA, sinks 3.5 uA at fast_hot} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -40 0 0 {name=RZ
L=32
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=p33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 700 -10 0 1 {name=p34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 680 -40 0 0 {name=p35 sig_type=std_logic lab=VSS}
T {36 k: zero in the left half plane at every corner} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=CC model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=p36 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 700 150 0 1 {name=p37 sig_type=std_logic lab=OUT}
T {2.6 pF: loop crossover near 2 MHz} 620 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 100 0 0 {name=CWTAIL
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 70 0 1 {name=p38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 130 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1340 100 0 0 {name=CWMIRROR
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 70 0 1 {name=p40 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1340 130 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1480 100 0 0 {name=CWFIRST
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 70 0 1 {name=p42 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1480 130 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1620 100 0 0 {name=CWZERO
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 70 0 1 {name=p44 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1620 130 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {wire estimates} 1200 170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p100 lab=VDD}
C {devices/iopin.sym} -300 -260 0 0 {name=p101 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p102 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p103 lab=INN}
C {devices/opin.sym} -300 -140 0 0 {name=p104 lab=OUT}
C {devices/ipin.sym} -300 -100 0 0 {name=p105 lab=IB}
