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
mult=21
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
C {devices/lab_pin.sym} 280 300 0 0 {name=p6 sig_type=std_logic lab=ib_filtered}
C {devices/lab_pin.sym} 320 330 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {21 units: 10.5 uA, pair white noise} 240 350 0 0 0.2 0.2 {}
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
W=128
nf=16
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=p19 sig_type=std_logic lab=m3_source}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p20 sig_type=std_logic lab=VDD}
T {wide: low VDSAT for the degeneration drop} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M4
L=4
W=128
nf=16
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=p23 sig_type=std_logic lab=m4_source}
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
mult=11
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
C {devices/lab_pin.sym} 880 300 0 0 {name=p30 sig_type=std_logic lab=ib_filtered}
C {devices/lab_pin.sym} 920 330 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {11 units: 5.5 uA, sinks 3.6 uA at fast_hot} 840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -40 0 0 {name=RZ
L=52
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -70 0 1 {name=p33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 700 -10 0 1 {name=p34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 680 -40 0 0 {name=p35 sig_type=std_logic lab=VSS}
T {53 k: zero near crossover, PM 66 deg or more} 620 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=CC model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=p36 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 700 150 0 1 {name=p37 sig_type=std_logic lab=OUT}
T {2.6 pF: loop crossover near 2 MHz} 620 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -330 0 0 {name=RS3
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -360 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -300 0 1 {name=p47 sig_type=std_logic lab=m3_source}
C {devices/lab_pin.sym} 280 -330 0 0 {name=p48 sig_type=std_logic lab=VSS}
T {21 k: degeneration, mirror noise} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -330 0 0 {name=RS4
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -360 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -300 0 1 {name=p50 sig_type=std_logic lab=m4_source}
C {devices/lab_pin.sym} 580 -330 0 0 {name=p51 sig_type=std_logic lab=VSS}
T {matches RS3} 540 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 500 0 0 {name=RF1
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 470 0 1 {name=p52 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -200 530 0 1 {name=p53 sig_type=std_logic lab=ib_chain_1}
C {devices/lab_pin.sym} -220 500 0 0 {name=p54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 500 0 0 {name=RF2
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 470 0 1 {name=p55 sig_type=std_logic lab=ib_chain_1}
C {devices/lab_pin.sym} -100 530 0 1 {name=p56 sig_type=std_logic lab=ib_chain_2}
C {devices/lab_pin.sym} -120 500 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RF3
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=p58 sig_type=std_logic lab=ib_chain_2}
C {devices/lab_pin.sym} 0 530 0 1 {name=p59 sig_type=std_logic lab=ib_chain_3}
C {devices/lab_pin.sym} -20 500 0 0 {name=p60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 500 0 0 {name=RF4
L=450
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 470 0 1 {name=p61 sig_type=std_logic lab=ib_chain_3}
C {devices/lab_pin.sym} 100 530 0 1 {name=p62 sig_type=std_logic lab=ib_filtered}
C {devices/lab_pin.sym} 80 500 0 0 {name=p63 sig_type=std_logic lab=VSS}
T {4 x 0.45 M: bias line low-pass near 6 kHz} -260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MCF
L=20
W=20
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 500 0 0 {name=p65 sig_type=std_logic lab=ib_filtered}
C {devices/lab_pin.sym} 320 530 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=p67 sig_type=std_logic lab=VSS}
T {8 pF lvt gate, inverted at 0.6 V} 240 550 0 0 0.2 0.2 {}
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
