v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Continuous-time slicer} 0 -1000 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 -900 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} 0 -870 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} 0 -820 0 0 {name=p_inp lab=INP}
C {devices/ipin.sym} 0 -790 0 0 {name=p_inn lab=INN}
C {devices/ipin.sym} 0 -760 0 0 {name=p_ib lab=IB}
C {devices/opin.sym} 0 -710 0 0 {name=p_out lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 160 -150 0 0 {name=MB
W=8
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -180 0 1 {name=p1 lab=IB}
C {devices/lab_pin.sym} 140 -150 0 0 {name=p2 lab=IB}
C {devices/lab_pin.sym} 180 -120 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 180 -150 0 1 {name=p4 lab=VSS}
T {2 units: takes the 0.5 uA} 40 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -150 0 0 {name=MT1
W=8
L=4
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
C {devices/lab_pin.sym} 480 -180 0 1 {name=p5 lab=pre_tail}
C {devices/lab_pin.sym} 440 -150 0 0 {name=p6 lab=IB}
C {devices/lab_pin.sym} 480 -120 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 480 -150 0 1 {name=p8 lab=VSS}
T {12 units, 3 uA: input noise} 340 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -150 0 0 {name=MT2
W=8
L=4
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
C {devices/lab_pin.sym} 1080 -180 0 1 {name=p9 lab=stage_tail}
C {devices/lab_pin.sym} 1040 -150 0 0 {name=p10 lab=IB}
C {devices/lab_pin.sym} 1080 -120 0 1 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=p12 lab=VSS}
T {1 unit: 0.25 uA} 940 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -600 0 0 {name=R1
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -630 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 380 -570 0 1 {name=p14 lab=pre_n}
C {devices/lab_pin.sym} 360 -600 0 0 {name=p15 lab=VSS}
T {400 um: gain 14 at 1.5 uA} 260 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 -600 0 0 {name=R2
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 -630 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 660 -570 0 1 {name=p17 lab=pre_p}
C {devices/lab_pin.sym} 640 -600 0 0 {name=p18 lab=VSS}
T {400 um: gain 14 at 1.5 uA} 540 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -400 0 0 {name=M1
W=100
L=3
nf=10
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
C {devices/lab_pin.sym} 380 -430 0 1 {name=p19 lab=pre_n}
C {devices/lab_pin.sym} 340 -400 0 0 {name=p20 lab=INP}
C {devices/lab_pin.sym} 380 -370 0 1 {name=p21 lab=pre_tail}
C {devices/lab_pin.sym} 380 -400 0 1 {name=p22 lab=VSS}
T {300 um2, L=3: offset and 1/f} 240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=M2
W=100
L=3
nf=10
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
C {devices/lab_pin.sym} 660 -430 0 1 {name=p23 lab=pre_p}
C {devices/lab_pin.sym} 620 -400 0 0 {name=p24 lab=INN}
C {devices/lab_pin.sym} 660 -370 0 1 {name=p25 lab=pre_tail}
C {devices/lab_pin.sym} 660 -400 0 1 {name=p26 lab=VSS}
T {300 um2, L=3: offset and 1/f} 520 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -400 0 0 {name=M3
W=8
L=4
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
C {devices/lab_pin.sym} 980 -430 0 1 {name=p27 lab=load_a}
C {devices/lab_pin.sym} 940 -400 0 0 {name=p28 lab=pre_p}
C {devices/lab_pin.sym} 980 -370 0 1 {name=p29 lab=stage_tail}
C {devices/lab_pin.sym} 980 -400 0 1 {name=p30 lab=VSS}
T {32 um2: offset after preamp gain} 840 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -400 0 0 {name=M4
W=8
L=4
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
C {devices/lab_pin.sym} 1180 -430 0 1 {name=p31 lab=load_b}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=p32 lab=pre_n}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=p33 lab=stage_tail}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=p34 lab=VSS}
T {32 um2: offset after preamp gain} 1040 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -650 0 0 {name=M5
W=2
L=8
nf=1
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
C {devices/lab_pin.sym} 980 -620 0 1 {name=p35 lab=load_a}
C {devices/lab_pin.sym} 940 -650 0 0 {name=p36 lab=load_a}
C {devices/lab_pin.sym} 980 -680 0 1 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 980 -650 0 1 {name=p38 lab=VDD}
T {lvt keeps M3 out of triode at slow_cold} 840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -650 0 0 {name=M6
W=2
L=8
nf=1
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
C {devices/lab_pin.sym} 1180 -620 0 1 {name=p39 lab=load_b}
C {devices/lab_pin.sym} 1140 -650 0 0 {name=p40 lab=load_b}
C {devices/lab_pin.sym} 1180 -680 0 1 {name=p41 lab=VDD}
C {devices/lab_pin.sym} 1180 -650 0 1 {name=p42 lab=VDD}
T {lvt keeps M4 out of triode at slow_cold} 1040 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -650 0 0 {name=M7
W=2
L=8
nf=1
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
C {devices/lab_pin.sym} 1480 -620 0 1 {name=p43 lab=stage_out}
C {devices/lab_pin.sym} 1440 -650 0 0 {name=p44 lab=load_a}
C {devices/lab_pin.sym} 1480 -680 0 1 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 1480 -650 0 1 {name=p46 lab=VDD}
T {1:1 of M5: sources stage_out} 1340 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -650 0 0 {name=M8
W=2
L=8
nf=1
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
C {devices/lab_pin.sym} 1680 -620 0 1 {name=p47 lab=sink}
C {devices/lab_pin.sym} 1640 -650 0 0 {name=p48 lab=load_b}
C {devices/lab_pin.sym} 1680 -680 0 1 {name=p49 lab=VDD}
C {devices/lab_pin.sym} 1680 -650 0 1 {name=p50 lab=VDD}
T {1:1 of M6: feeds M9} 1540 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -400 0 0 {name=M9
W=2
L=8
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
C {devices/lab_pin.sym} 1680 -430 0 1 {name=p51 lab=sink}
C {devices/lab_pin.sym} 1640 -400 0 0 {name=p52 lab=sink}
C {devices/lab_pin.sym} 1680 -370 0 1 {name=p53 lab=VSS}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=p54 lab=VSS}
T {L=8: mirror match} 1540 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -400 0 0 {name=M10
W=2
L=8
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
C {devices/lab_pin.sym} 1480 -430 0 1 {name=p55 lab=stage_out}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=p56 lab=sink}
C {devices/lab_pin.sym} 1480 -370 0 1 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 1480 -400 0 1 {name=p58 lab=VSS}
T {1:1 of M9: sinks stage_out} 1340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -650 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -620 0 1 {name=p59 lab=stage_out_b}
C {devices/lab_pin.sym} 1940 -650 0 0 {name=p60 lab=stage_out}
C {devices/lab_pin.sym} 1980 -680 0 1 {name=p61 lab=VDD}
C {devices/lab_pin.sym} 1980 -650 0 1 {name=p62 lab=VDD}
T {small: light load on stage_out} 1840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -400 0 0 {name=M12
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1980 -430 0 1 {name=p63 lab=stage_out_b}
C {devices/lab_pin.sym} 1940 -400 0 0 {name=p64 lab=stage_out}
C {devices/lab_pin.sym} 1980 -370 0 1 {name=p65 lab=VSS}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=p66 lab=VSS}
T {small: light load on stage_out} 1840 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -650 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -620 0 1 {name=p67 lab=OUT}
C {devices/lab_pin.sym} 2240 -650 0 0 {name=p68 lab=stage_out_b}
C {devices/lab_pin.sym} 2280 -680 0 1 {name=p69 lab=VDD}
C {devices/lab_pin.sym} 2280 -650 0 1 {name=p70 lab=VDD}
T {drives one inv_1} 2140 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -400 0 0 {name=M14
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2280 -430 0 1 {name=p71 lab=OUT}
C {devices/lab_pin.sym} 2240 -400 0 0 {name=p72 lab=stage_out_b}
C {devices/lab_pin.sym} 2280 -370 0 1 {name=p73 lab=VSS}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=p74 lab=VSS}
T {drives one inv_1} 2140 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -800 0 0 {name=CW1
m=1
value=6f}
C {devices/lab_pin.sym} 200 -830 0 1 {name=p75 lab=pre_n}
C {devices/lab_pin.sym} 200 -770 0 1 {name=p76 lab=VSS}
T {wire estimate} 215 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -800 0 0 {name=CW2
m=1
value=6f}
C {devices/lab_pin.sym} 300 -830 0 1 {name=p77 lab=pre_p}
C {devices/lab_pin.sym} 300 -770 0 1 {name=p78 lab=VSS}
T {wire estimate} 315 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -800 0 0 {name=CW3
m=1
value=3f}
C {devices/lab_pin.sym} 500 -830 0 1 {name=p79 lab=pre_tail}
C {devices/lab_pin.sym} 500 -770 0 1 {name=p80 lab=VSS}
T {wire estimate} 515 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -800 0 0 {name=CW4
m=1
value=3f}
C {devices/lab_pin.sym} 600 -830 0 1 {name=p81 lab=stage_tail}
C {devices/lab_pin.sym} 600 -770 0 1 {name=p82 lab=VSS}
T {wire estimate} 615 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -800 0 0 {name=CW5
m=1
value=2f}
C {devices/lab_pin.sym} 800 -830 0 1 {name=p83 lab=load_a}
C {devices/lab_pin.sym} 800 -770 0 1 {name=p84 lab=VSS}
T {wire estimate} 815 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -800 0 0 {name=CW6
m=1
value=2f}
C {devices/lab_pin.sym} 900 -830 0 1 {name=p85 lab=load_b}
C {devices/lab_pin.sym} 900 -770 0 1 {name=p86 lab=VSS}
T {wire estimate} 915 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -800 0 0 {name=CW7
m=1
value=2f}
C {devices/lab_pin.sym} 1000 -830 0 1 {name=p87 lab=sink}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=p88 lab=VSS}
T {wire estimate} 1015 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -800 0 0 {name=CW8
m=1
value=3f}
C {devices/lab_pin.sym} 1100 -830 0 1 {name=p89 lab=stage_out}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=p90 lab=VSS}
T {wire estimate} 1115 -760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -800 0 0 {name=CW9
m=1
value=2f}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=p91 lab=stage_out_b}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=p92 lab=VSS}
T {wire estimate} 1215 -760 0 0 0.2 0.2 {}
