v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp} -600 -620 0 0 0.6 0.6 {}
N -80 -480 800 -480 {}
N 0 -430 0 -480 {}
N 0 -370 0 -350 {}
N 0 -350 0 -330 {}
N 240 -430 240 -480 {}
N 240 -370 240 -350 {}
N 240 -350 240 -330 {}
N 40 -300 120 -300 {}
N 120 -300 200 -300 {}
N 120 -300 120 -220 {}
N 0 -270 0 -220 {}
N 0 -220 0 -170 {}
N 0 -220 120 -220 {}
N -40 -140 -100 -140 {}
N 280 -140 340 -140 {}
N 0 -110 0 -60 {}
N 0 -60 120 -60 {}
N 120 -60 240 -60 {}
N 240 -60 240 -110 {}
N 120 -60 120 -30 {}
N 120 30 120 60 {}
N 240 -270 240 -220 {}
N 240 -220 240 -170 {}
N 240 -220 620 -220 {}
N 620 -220 720 -220 {}
N 720 -220 720 -300 {}
N 720 -300 760 -300 {}
N 800 -330 800 -480 {}
N 620 -220 620 -200 {}
N 620 -140 620 -120 {}
N 620 -60 800 -60 {}
N 800 -60 900 -60 {}
N 800 -270 800 -60 {}
N 800 -60 800 -30 {}
N 800 30 800 60 {}
N -160 610 -160 400 {}
N -160 400 -160 100 {}
N -160 100 60 100 {}
N 60 100 300 100 {}
N 300 100 740 100 {}
N 80 0 60 0 {}
N 60 0 60 100 {}
N 760 0 740 0 {}
N 740 0 740 100 {}
N -620 640 -460 640 {}
N -460 640 -80 640 {}
N -460 290 -460 640 {}
N -500 260 -520 260 {}
N -520 260 -520 200 {}
N -520 200 -460 200 {}
N -460 230 -460 200 {}
N -460 200 -460 140 {}
N -600 140 -460 140 {}
N -120 400 -160 400 {}
N -460 140 -380 140 {}
N -380 140 -380 170 {}
N -380 580 -380 610 {}
N -380 610 -300 610 {}
N -300 610 -300 580 {}
N -300 170 -300 150 {}
N -300 150 -220 150 {}
N -220 150 -220 170 {}
N -220 580 -220 610 {}
N -220 610 -160 610 {}
N -380 230 -380 240 {}
N -380 300 -380 310 {}
N -380 370 -380 380 {}
N -380 440 -380 450 {}
N -380 510 -380 520 {}
N -300 230 -300 240 {}
N -300 300 -300 310 {}
N -300 370 -300 380 {}
N -300 440 -300 450 {}
N -300 510 -300 520 {}
N -220 230 -220 240 {}
N -220 300 -220 310 {}
N -220 370 -220 380 {}
N -220 440 -220 450 {}
N -220 510 -220 520 {}
N -80 430 -80 640 {}
C {devices/iopin.sym} -80 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -620 640 0 1 {name=p24 lab=VSS}
C {devices/ipin.sym} 340 -140 0 1 {name=p12 lab=INP}
C {devices/ipin.sym} -100 -140 0 0 {name=p10 lab=INN}
C {devices/opin.sym} 900 -60 0 0 {name=p20 lab=OUT}
C {devices/ipin.sym} -600 140 0 0 {name=p26 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} -480 260 0 0 {name=MB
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
T {0.5 uA diode, unit 4/8} -620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MT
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
T {21 units: 10.5 uA, pair white noise} 240 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -140 0 0 {name=M1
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
T {1000 um2: 1/f, offset; lvt for input range} -330 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -140 0 1 {name=M2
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
T {1000 um2: 1/f, offset; lvt for input range} 300 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -300 0 1 {name=M3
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
T {wide: low VDSAT for the degeneration drop} -330 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -300 0 0 {name=M4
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
T {matches M3} 360 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -300 0 0 {name=M6
L=1
W=12
nf=3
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
T {12/1: Vsg keeps M4 saturated at fast_hot} 920 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M7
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
T {12 units: 6 uA, leaves M6 1.8 uA at ff, 1.98 V, -40 C} 920 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -170 0 0 {name=RZ
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {61 k: zero below crossover, for a starved M6} 330 -178 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -90 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
T {3.2 pF in two units: crossover near 2.4 MHz} 380 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RS3
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {27 k: degeneration, mirror noise} -250 -408 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -400 0 0 {name=RS4
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {matches RS3} 360 -408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 400 0 0 {name=MCF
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
T {8 pF lvt gate, inverted at 0.6 V} -100 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l3 sig_type=std_logic lab=m3_source}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -350 0 1 {name=l6 sig_type=std_logic lab=m4_source}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l8 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l16 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l19 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 800 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 100 0 1 {name=l23 sig_type=std_logic lab=ib_filtered}
C {devices/lab_pin.sym} -460 260 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 200 0 0 {name=RF1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 200 0 0 {name=lrf1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 270 0 0 {name=RF2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 270 0 0 {name=lrf2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 340 0 0 {name=RF3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 340 0 0 {name=lrf3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 410 0 0 {name=RF4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 410 0 0 {name=lrf4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 480 0 0 {name=RF5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 480 0 0 {name=lrf5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 550 0 0 {name=RF6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 550 0 0 {name=lrf6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 550 0 0 {name=RF7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 550 0 0 {name=lrf7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 480 0 0 {name=RF8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 480 0 0 {name=lrf8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 410 0 0 {name=RF9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 410 0 0 {name=lrf9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 340 0 0 {name=RF10
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 340 0 0 {name=lrf10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 270 0 0 {name=RF11
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 270 0 0 {name=lrf11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 200 0 0 {name=RF12
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 200 0 0 {name=lrf12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 200 0 0 {name=RF13
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 200 0 0 {name=lrf13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 270 0 0 {name=RF14
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 270 0 0 {name=lrf14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 340 0 0 {name=RF15
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 340 0 0 {name=lrf15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 410 0 0 {name=RF16
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 410 0 0 {name=lrf16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 480 0 0 {name=RF17
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 480 0 0 {name=lrf17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -220 550 0 0 {name=RF18
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -240 550 0 0 {name=lrf18 sig_type=std_logic lab=VSS}
T {18 x 0.1 M: bias line low-pass near 6 kHz} -400 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 370 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
