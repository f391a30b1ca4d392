v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Continuous-time slicer} 0 -1000 0 0 0.6 0.6 {}
N 20 -100 80 -100 {}
N 80 -100 80 -60 {}
N 80 -100 170 -100 {}
N 170 -100 170 -30 {}
N 120 -30 170 -30 {}
N 170 -30 240 -30 {}
N 40 -260 120 -260 {}
N 440 -260 500 -260 {}
N 160 -230 160 -180 {}
N 160 -180 280 -180 {}
N 400 -230 400 -180 {}
N 400 -180 280 -180 {}
N 280 -180 280 -60 {}
N 160 -590 160 -470 {}
N 160 -470 160 -290 {}
N 400 -590 400 -540 {}
N 400 -540 400 -290 {}
N 740 -770 810 -770 {}
N 810 -770 880 -770 {}
N 920 -740 920 -700 {}
N 920 -700 810 -700 {}
N 810 -700 810 -770 {}
N 1640 -770 1710 -770 {}
N 1710 -770 1780 -770 {}
N 1600 -740 1600 -700 {}
N 1600 -700 1710 -700 {}
N 1710 -700 1710 -770 {}
N 920 -700 1140 -700 {}
N 1140 -700 1220 -700 {}
N 1140 -740 1140 -700 {}
N 1320 -700 1400 -700 {}
N 1400 -700 1600 -700 {}
N 1400 -740 1400 -700 {}
N 1180 -770 1220 -770 {}
N 1220 -770 1320 -700 {}
N 1360 -770 1320 -770 {}
N 1320 -770 1220 -700 {}
N 920 -700 920 -500 {}
N 1600 -700 1600 -500 {}
N 160 -470 880 -470 {}
N 400 -540 1540 -540 {}
N 1540 -540 1540 -470 {}
N 1540 -470 1560 -470 {}
N 920 -440 920 -380 {}
N 920 -380 1260 -380 {}
N 1600 -440 1600 -380 {}
N 1600 -380 1260 -380 {}
N 1260 -380 1260 -350 {}
N 700 -740 700 -120 {}
N 700 -120 700 -60 {}
N 700 -120 780 -120 {}
N 780 -120 780 -30 {}
N 740 -30 780 -30 {}
N 780 -30 1780 -30 {}
N 1820 -740 1820 -400 {}
N 1820 -400 1820 -60 {}
N 1820 -400 1980 -400 {}
N 1980 -460 1980 -400 {}
N 1980 -400 1980 -340 {}
N 2020 -430 2020 -400 {}
N 2020 -400 2020 -370 {}
N 2020 -400 2200 -400 {}
N 2200 -460 2200 -400 {}
N 2200 -400 2200 -340 {}
N 2240 -430 2240 -400 {}
N 2240 -400 2240 -370 {}
N 2240 -400 2320 -400 {}
N 160 -650 160 -800 {}
N 400 -650 400 -800 {}
N 2020 -490 2020 -800 {}
N 2240 -490 2240 -800 {}
N -40 -800 160 -800 {}
N 160 -800 400 -800 {}
N 400 -800 700 -800 {}
N 700 -800 920 -800 {}
N 920 -800 1140 -800 {}
N 1140 -800 1400 -800 {}
N 1400 -800 1600 -800 {}
N 1600 -800 1820 -800 {}
N 1820 -800 2020 -800 {}
N 2020 -800 2240 -800 {}
N 2020 -310 2020 0 {}
N 2240 -310 2240 0 {}
N -40 0 80 0 {}
N 80 0 280 0 {}
N 280 0 700 0 {}
N 700 0 1820 0 {}
N 1820 0 2020 0 {}
N 2020 0 2240 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 1 {name=MB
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
C {sky130_fd_pr/nfet_01v8.sym} 260 -30 0 0 {name=MT1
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -320 0 0 {name=MT2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -620 0 0 {name=R1
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -620 0 0 {name=R2
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -260 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -260 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 -470 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -470 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -770 0 1 {name=M5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -770 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -770 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -770 0 1 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -30 0 1 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -30 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -460 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 2220 -460 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 -340 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -770 0 0 {name=M15
W=3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -770 0 1 {name=M16
W=3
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
C {devices/ipin.sym} 20 -100 0 0 {name=p_ib lab=IB}
T {2 units: takes the 0.5 uA} 10 20 0 0 0.2 0.2 {}
T {12 units, 3 uA: input noise} 240 20 0 0 0.2 0.2 {}
T {300 um2, L=3: offset and 1/f} -20 -200 0 0 0.2 0.2 {}
T {matches M1} 420 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -260 0 0 {name=p_inp lab=INP}
C {devices/ipin.sym} 500 -260 0 1 {name=p_inn lab=INN}
T {400 um: gain 14 at 1.5 uA} -40 -580 0 0 0.2 0.2 {}
T {matches R1} 420 -580 0 0 0.2 0.2 {}
T {1:1 of M6: feeds M9} 620 -690 0 0 0.2 0.2 {}
T {1:1 of M5: sources stage_out} 1840 -690 0 0 0.2 0.2 {}
T {M5, M6 lvt: M3 and M4 stay saturated at slow_cold} 1000 -660 0 0 0.2 0.2 {}
T {M15, M16 3/8 against 2/8: hysteresis about 1.8 mV at INP} 1000 -630 0 0 0.2 0.2 {}
T {M3, M4 32 um2: offset after preamp gain} 1100 -500 0 0 0.2 0.2 {}
T {1 unit: 0.25 uA} 1200 -250 0 0 0.2 0.2 {}
T {L=8: mirror match} 600 20 0 0 0.2 0.2 {}
T {1:1 of M9: sinks stage_out} 1820 20 0 0 0.2 0.2 {}
T {small: light load on stage_out} 1920 -270 0 0 0.2 0.2 {}
T {drives one inv_1} 2220 -270 0 0 0.2 0.2 {}
C {devices/opin.sym} 2320 -400 0 0 {name=p_out lab=OUT}
C {devices/iopin.sym} -40 -800 0 1 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -40 0 0 1 {name=p_vss lab=VSS}
C {devices/capa.sym} 1200 200 0 0 {name=CW1
m=1
value=6f}
C {devices/capa.sym} 1320 200 0 0 {name=CW2
m=1
value=6f}
C {devices/capa.sym} 1440 200 0 0 {name=CW3
m=1
value=3f}
C {devices/capa.sym} 1560 200 0 0 {name=CW4
m=1
value=3f}
C {devices/capa.sym} 1680 200 0 0 {name=CW5
m=1
value=2f}
C {devices/capa.sym} 1800 200 0 0 {name=CW6
m=1
value=2f}
C {devices/capa.sym} 1920 200 0 0 {name=CW7
m=1
value=2f}
C {devices/capa.sym} 2040 200 0 0 {name=CW8
m=1
value=3f}
C {devices/capa.sym} 2160 200 0 0 {name=CW9
m=1
value=2f}
T {wire estimates} 1200 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l5 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 140 -620 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -470 0 0 {name=l8 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 400 -540 0 1 {name=l9 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -770 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l16 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 1600 -700 0 1 {name=l17 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -380 0 1 {name=l21 sig_type=std_logic lab=stage_tail}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1260 -290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l26 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 2020 -460 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -340 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -460 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 -340 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l31 sig_type=std_logic lab=stage_out}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l32 sig_type=std_logic lab=stage_out_b}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l33 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l35 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l37 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l39 sig_type=std_logic lab=stage_tail}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l41 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l43 sig_type=std_logic lab=load_b}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l45 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l47 sig_type=std_logic lab=stage_out}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 170 0 1 {name=l49 sig_type=std_logic lab=stage_out_b}
C {devices/lab_pin.sym} 2160 230 0 1 {name=l50 sig_type=std_logic lab=VSS}
