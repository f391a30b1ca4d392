v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseline tracker} 0 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=THR}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIB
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l7 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {takes 0.5 uA from the bias} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MTAIL1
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l11 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {MTAIL1 to MTAIL3, 1.5 uA tail} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MTAIL2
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
C {devices/lab_pin.sym} 470 570 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 600 0 0 {name=l15 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 470 630 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 600 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MTAIL3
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
C {devices/lab_pin.sym} 620 570 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 600 0 0 {name=l19 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 620 630 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MIN1
W=20
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l22 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} -20 420 0 0 {name=l23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 420 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {100 um2 for 1/f and offset} -40 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MCAS1
W=40
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {low Vt on top keeps MIN1 at equal Vds on both sides} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MIN2
W=20
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 1 {name=l30 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 580 420 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 450 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 420 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {matches MIN1} 560 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=MCAS2
W=40
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 260 0 0 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 290 0 1 {name=l36 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 620 260 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {matches MCAS1} 560 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=MLD1
W=10
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l38 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {200 um2, low Vt for input range to 1.15 V} -40 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MLC1
W=80
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 70 0 1 {name=l44 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 20 100 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {wide top device balances MLD1/MLD2 drains} -40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=MLD2
W=10
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l46 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {matches MLD1} 560 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MLC2
W=80
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 100 0 0 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 70 0 1 {name=l52 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 620 100 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {matches MLC1} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=MCC
W=20
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {6 pF, follower rolls off near 450 kHz} 1060 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -60 0 0 {name=RT1
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l58 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l59 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {RT1 to RT20, R_T of 20 x 1 MOhm} 1460 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 -60 0 0 {name=RT2
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l61 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l62 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -60 0 0 {name=RT3
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1740 -90 0 0 {name=l64 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l65 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 -60 0 0 {name=RT4
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 -90 0 0 {name=l67 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 1860 -30 0 0 {name=l68 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 1840 -60 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 -60 0 0 {name=RT5
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 -90 0 0 {name=l70 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l71 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 1960 -60 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -60 0 0 {name=RT6
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l73 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l74 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 -60 0 0 {name=RT7
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l76 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l77 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 2200 -60 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -60 0 0 {name=RT8
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 -90 0 0 {name=l79 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l80 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2460 -60 0 0 {name=RT9
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2460 -90 0 0 {name=l82 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l83 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 2440 -60 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2580 -60 0 0 {name=RT10
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2580 -90 0 0 {name=l85 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 2580 -30 0 0 {name=l86 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 2560 -60 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 140 0 0 {name=RT11
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 110 0 0 {name=l88 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l89 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 140 0 0 {name=RT12
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 110 0 0 {name=l91 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l92 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 1600 140 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 140 0 0 {name=RT13
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1740 110 0 0 {name=l94 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 1740 170 0 0 {name=l95 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 1720 140 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 140 0 0 {name=RT14
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1860 110 0 0 {name=l97 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 1860 170 0 0 {name=l98 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 1840 140 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1980 140 0 0 {name=RT15
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 110 0 0 {name=l100 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l101 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 140 0 0 {name=RT16
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 110 0 0 {name=l103 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l104 sig_type=std_logic lab=rt16}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 140 0 0 {name=RT17
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2220 110 0 0 {name=l106 sig_type=std_logic lab=rt16}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l107 sig_type=std_logic lab=rt17}
C {devices/lab_pin.sym} 2200 140 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 140 0 0 {name=RT18
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 110 0 0 {name=l109 sig_type=std_logic lab=rt17}
C {devices/lab_pin.sym} 2340 170 0 0 {name=l110 sig_type=std_logic lab=rt18}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2460 140 0 0 {name=RT19
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2460 110 0 0 {name=l112 sig_type=std_logic lab=rt18}
C {devices/lab_pin.sym} 2460 170 0 0 {name=l113 sig_type=std_logic lab=rt19}
C {devices/lab_pin.sym} 2440 140 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2580 140 0 0 {name=RT20
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2580 110 0 0 {name=l115 sig_type=std_logic lab=rt19}
C {devices/lab_pin.sym} 2580 170 0 0 {name=l116 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 2560 140 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MCT
W=20
L=20
nf=1
mult=33
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l119 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {C_T, 99 pF of gate, within 4% over 0.75 to 1.15 V} 1460 465 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 800 0 0 {name=CW1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l122 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 800 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l124 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 800 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l126 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 800 0 0 {name=CW4
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l128 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 800 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l130 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 800 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l132 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 800 0 0 {name=CW7
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l134 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 800 0 0 {name=CW8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l136 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 800 0 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l138 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 800 0 0 {name=CW10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l140 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 800 0 0 {name=CW11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l142 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 800 0 0 {name=CW12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l144 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2300 800 0 0 {name=CW13
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 770 0 0 {name=l146 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 950 0 0 {name=CW14
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l148 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 950 0 0 {name=CW15
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l150 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 950 0 0 {name=CW16
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 920 0 0 {name=l152 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 1300 980 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 950 0 0 {name=CW17
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l154 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 950 0 0 {name=CW18
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 920 0 0 {name=l156 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 950 0 0 {name=CW19
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 920 0 0 {name=l158 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 1600 980 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 950 0 0 {name=CW20
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l160 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 1700 980 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 950 0 0 {name=CW21
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l162 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 1800 980 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 950 0 0 {name=CW22
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 920 0 0 {name=l164 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 950 0 0 {name=CW23
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l166 sig_type=std_logic lab=rt16}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2100 950 0 0 {name=CW24
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 920 0 0 {name=l168 sig_type=std_logic lab=rt17}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 950 0 0 {name=CW25
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 920 0 0 {name=l170 sig_type=std_logic lab=rt18}
C {devices/lab_pin.sym} 2200 980 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2300 950 0 0 {name=CW26
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 920 0 0 {name=l172 sig_type=std_logic lab=rt19}
C {devices/lab_pin.sym} 2300 980 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {CW1 to CW26: wire estimates} 1100 720 0 0 0.2 0.2 {}
