v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up} 0 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IB_OPAMP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IB_TRACKER}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IB_SLICER}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {diode, regular Vt holds the zero state, W/L=2 for headroom} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP1
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {1:1 with MP2} 660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MN1
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l14 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 680 250 0 0 {name=l15 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 720 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {unit, weak inversion at 0.5 uA} 660 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN2A
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l19 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l20 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {MN2A to MN2D, K=4 units of MN1} -40 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=MN2B
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 170 220 0 1 {name=l22 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 130 250 0 0 {name=l23 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 170 280 0 1 {name=l24 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 170 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN2C
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l26 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l27 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 320 280 0 1 {name=l28 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 320 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MN2D
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 470 220 0 1 {name=l30 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 430 250 0 0 {name=l31 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 470 280 0 1 {name=l32 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 470 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 450 0 0 {name=R1
L=208
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l34 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 0 480 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 450 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {98 kOhm sets 0.5 uA at tt} -40 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MO1
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l37 sig_type=std_logic lab=IB_OPAMP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MO1 to MO3, copies of MP2, 2.6% over 0.5 to 0.9 V} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MO2
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l41 sig_type=std_logic lab=IB_TRACKER}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MO3
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l45 sig_type=std_logic lab=IB_SLICER}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l46 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPU1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l49 sig_type=std_logic lab=pull1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MPU1 to MPU12 in series keep it under 0.1 uA} -40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 700 0 0 {name=MPU2
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 170 730 0 1 {name=l53 sig_type=std_logic lab=pull2}
C {devices/lab_pin.sym} 130 700 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 670 0 1 {name=l55 sig_type=std_logic lab=pull1}
C {devices/lab_pin.sym} 170 700 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPU3
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l57 sig_type=std_logic lab=pull3}
C {devices/lab_pin.sym} 280 700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 670 0 1 {name=l59 sig_type=std_logic lab=pull2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 700 0 0 {name=MPU4
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 470 730 0 1 {name=l61 sig_type=std_logic lab=pull4}
C {devices/lab_pin.sym} 430 700 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 670 0 1 {name=l63 sig_type=std_logic lab=pull3}
C {devices/lab_pin.sym} 470 700 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPU5
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l65 sig_type=std_logic lab=pull5}
C {devices/lab_pin.sym} 580 700 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 670 0 1 {name=l67 sig_type=std_logic lab=pull4}
C {devices/lab_pin.sym} 620 700 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 700 0 0 {name=MPU6
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 770 730 0 1 {name=l69 sig_type=std_logic lab=pull6}
C {devices/lab_pin.sym} 730 700 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 670 0 1 {name=l71 sig_type=std_logic lab=pull5}
C {devices/lab_pin.sym} 770 700 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MPU7
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 880 0 1 {name=l73 sig_type=std_logic lab=pull7}
C {devices/lab_pin.sym} -20 850 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 820 0 1 {name=l75 sig_type=std_logic lab=pull6}
C {devices/lab_pin.sym} 20 850 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 850 0 0 {name=MPU8
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 170 880 0 1 {name=l77 sig_type=std_logic lab=pull8}
C {devices/lab_pin.sym} 130 850 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 820 0 1 {name=l79 sig_type=std_logic lab=pull7}
C {devices/lab_pin.sym} 170 850 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 850 0 0 {name=MPU9
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 880 0 1 {name=l81 sig_type=std_logic lab=pull9}
C {devices/lab_pin.sym} 280 850 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 820 0 1 {name=l83 sig_type=std_logic lab=pull8}
C {devices/lab_pin.sym} 320 850 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 850 0 0 {name=MPU10
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 470 880 0 1 {name=l85 sig_type=std_logic lab=pull10}
C {devices/lab_pin.sym} 430 850 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 820 0 1 {name=l87 sig_type=std_logic lab=pull9}
C {devices/lab_pin.sym} 470 850 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MPU11
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 880 0 1 {name=l89 sig_type=std_logic lab=pull11}
C {devices/lab_pin.sym} 580 850 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 820 0 1 {name=l91 sig_type=std_logic lab=pull10}
C {devices/lab_pin.sym} 620 850 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 850 0 0 {name=MPU12
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 770 880 0 1 {name=l93 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 730 850 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 820 0 1 {name=l95 sig_type=std_logic lab=pull11}
C {devices/lab_pin.sym} 770 850 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MSENSE
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l97 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l98 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {outruns the pull-up once vn is up} -40 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=MSTART
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l101 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l102 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 520 1080 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {start-up device, pulls vp low while the core is off} 460 1095 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 450 0 0 {name=CW1
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l105 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 450 0 0 {name=CW2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l107 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 450 0 0 {name=CW3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l109 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 450 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l111 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CW1 to CW4: wire estimates} 1200 520 0 0 0.2 0.2 {}
