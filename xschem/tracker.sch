v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseline tracker} -200 -320 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 520 0 1 {name=MIB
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
T {takes 0.5 uA from the bias} -160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MTAIL1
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
T {MTAIL1 to MTAIL3, 1.5 uA tail} 580 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MTAIL2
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
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=MTAIL3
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
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MIN1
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
T {100 um2 for 1/f and offset} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MCAS1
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
T {low Vt on top keeps MIN1 at equal Vds on both sides} -100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 320 0 1 {name=MIN2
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
T {matches MIN1} 640 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 200 0 1 {name=MCAS2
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
T {matches MCAS1} 640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -100 0 1 {name=MLD1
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
T {200 um2, low Vt for input range to 1.15 V} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 40 0 1 {name=MLC1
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
T {wide top device balances MLD1/MLD2 drains} -60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -100 0 0 {name=MLD2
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
T {matches MLD1} 650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 40 0 0 {name=MLC2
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
T {matches MLC1} 650 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 1 0 {name=MCC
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
T {6 pF, follower rolls off near 450 kHz} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -70 0 0 {name=RT1
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {RT1 to RT20, R_T of 20 x 1 MOhm} 1220 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 10 0 0 {name=RT2
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 90 0 0 {name=RT3
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 170 0 0 {name=RT4
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=RT5
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 330 0 0 {name=RT6
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 410 0 0 {name=RT7
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 490 0 0 {name=RT8
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 570 0 0 {name=RT9
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 650 0 0 {name=RT10
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 650 2 0 {name=RT11
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 570 2 0 {name=RT12
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 490 2 0 {name=RT13
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 410 2 0 {name=RT14
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 330 2 0 {name=RT15
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 250 2 0 {name=RT16
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 170 2 0 {name=RT17
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 90 2 0 {name=RT18
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 10 2 0 {name=RT19
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 -70 2 0 {name=RT20
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 1 0 {name=MCT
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
T {C_T, 99 pF of gate, within 4% over 0.75 to 1.15 V} 1730 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 700 0 0 {name=CW1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1880 700 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1960 700 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2040 700 0 0 {name=CW4
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2120 700 0 0 {name=CW5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2200 700 0 0 {name=CW6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2280 700 0 0 {name=CW7
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 -30 1 0 {name=CW8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 50 1 0 {name=CW9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 130 1 0 {name=CW10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 210 1 0 {name=CW11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 290 1 0 {name=CW12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 370 1 0 {name=CW13
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 450 1 0 {name=CW14
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 530 1 0 {name=CW15
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1150 610 1 0 {name=CW16
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1340 750 0 0 {name=CW17
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 610 3 0 {name=CW18
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 530 3 0 {name=CW19
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 450 3 0 {name=CW20
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 370 3 0 {name=CW21
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 290 3 0 {name=CW22
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 210 3 0 {name=CW23
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 130 3 0 {name=CW24
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 50 3 0 {name=CW25
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1530 -30 3 0 {name=CW26
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {CW1 to CW26: wire estimates} 1780 600 0 0 0.2 0.2 {}
N -200 -200 320 -200 {}
N -200 260 260 260 {}
N -200 440 120 440 {}
N -200 800 120 800 {}
N 1100 -30 1100 10 {}
N 1100 -30 1120 -30 {}
N 1100 -70 1100 -30 {}
N 1100 -70 1180 -70 {}
N 1100 10 1100 50 {}
N 1100 10 1180 10 {}
N 1100 130 1100 170 {}
N 1100 130 1120 130 {}
N 1100 170 1100 210 {}
N 1100 170 1180 170 {}
N 1100 210 1100 250 {}
N 1100 210 1120 210 {}
N 1100 250 1100 290 {}
N 1100 250 1180 250 {}
N 1100 290 1100 330 {}
N 1100 290 1120 290 {}
N 1100 330 1100 370 {}
N 1100 330 1180 330 {}
N 1100 370 1100 410 {}
N 1100 370 1120 370 {}
N 1100 410 1100 450 {}
N 1100 410 1180 410 {}
N 1100 450 1100 490 {}
N 1100 450 1120 450 {}
N 1100 490 1100 530 {}
N 1100 490 1180 490 {}
N 1100 50 1100 90 {}
N 1100 50 1120 50 {}
N 1100 530 1100 570 {}
N 1100 530 1120 530 {}
N 1100 570 1100 610 {}
N 1100 570 1180 570 {}
N 1100 610 1100 650 {}
N 1100 610 1120 610 {}
N 1100 650 1100 800 {}
N 1100 650 1180 650 {}
N 1100 800 1340 800 {}
N 1100 90 1100 130 {}
N 1100 90 1180 90 {}
N 1180 -30 1200 -30 {}
N 1180 130 1200 130 {}
N 1180 210 1200 210 {}
N 1180 290 1200 290 {}
N 1180 370 1200 370 {}
N 1180 450 1200 450 {}
N 1180 50 1200 50 {}
N 1180 530 1200 530 {}
N 1180 610 1200 610 {}
N 120 440 120 460 {}
N 120 460 120 490 {}
N 120 460 200 460 {}
N 120 550 120 800 {}
N 120 800 320 800 {}
N 1200 -140 1200 -100 {}
N 1200 -30 1200 -20 {}
N 1200 -40 1200 -30 {}
N 1200 120 1200 130 {}
N 1200 130 1200 140 {}
N 1200 200 1200 210 {}
N 1200 210 1200 220 {}
N 1200 280 1200 290 {}
N 1200 290 1200 300 {}
N 1200 360 1200 370 {}
N 1200 370 1200 380 {}
N 1200 40 1200 50 {}
N 1200 440 1200 450 {}
N 1200 450 1200 460 {}
N 1200 50 1200 60 {}
N 1200 520 1200 530 {}
N 1200 530 1200 540 {}
N 1200 600 1200 610 {}
N 1200 610 1200 620 {}
N 1200 680 1200 720 {}
N 1200 720 1340 720 {}
N 1340 720 1480 720 {}
N 1340 780 1340 800 {}
N 1340 800 1580 800 {}
N 1480 -140 1480 -100 {}
N 1480 -140 1700 -140 {}
N 1480 -30 1480 -20 {}
N 1480 -30 1500 -30 {}
N 1480 -40 1480 -30 {}
N 1480 120 1480 130 {}
N 1480 130 1480 140 {}
N 1480 130 1500 130 {}
N 1480 200 1480 210 {}
N 1480 210 1480 220 {}
N 1480 210 1500 210 {}
N 1480 280 1480 290 {}
N 1480 290 1480 300 {}
N 1480 290 1500 290 {}
N 1480 360 1480 370 {}
N 1480 370 1480 380 {}
N 1480 370 1500 370 {}
N 1480 40 1480 50 {}
N 1480 440 1480 450 {}
N 1480 450 1480 460 {}
N 1480 450 1500 450 {}
N 1480 50 1480 60 {}
N 1480 50 1500 50 {}
N 1480 520 1480 530 {}
N 1480 530 1480 540 {}
N 1480 530 1500 530 {}
N 1480 600 1480 610 {}
N 1480 610 1480 620 {}
N 1480 610 1500 610 {}
N 1480 680 1480 720 {}
N 1500 -70 1580 -70 {}
N 1500 10 1580 10 {}
N 1500 170 1580 170 {}
N 1500 250 1580 250 {}
N 1500 330 1580 330 {}
N 1500 410 1580 410 {}
N 1500 490 1580 490 {}
N 1500 570 1580 570 {}
N 1500 650 1580 650 {}
N 1500 90 1580 90 {}
N 1560 -30 1580 -30 {}
N 1560 130 1580 130 {}
N 1560 210 1580 210 {}
N 1560 290 1580 290 {}
N 1560 370 1580 370 {}
N 1560 450 1580 450 {}
N 1560 50 1580 50 {}
N 1560 530 1580 530 {}
N 1560 610 1580 610 {}
N 1580 -30 1580 10 {}
N 1580 -70 1580 -30 {}
N 1580 10 1580 50 {}
N 1580 130 1580 170 {}
N 1580 170 1580 210 {}
N 1580 210 1580 250 {}
N 1580 250 1580 290 {}
N 1580 290 1580 330 {}
N 1580 330 1580 370 {}
N 1580 370 1580 410 {}
N 1580 410 1580 450 {}
N 1580 450 1580 490 {}
N 1580 490 1580 530 {}
N 1580 50 1580 90 {}
N 1580 530 1580 570 {}
N 1580 570 1580 610 {}
N 1580 610 1580 650 {}
N 1580 650 1580 800 {}
N 1580 800 1700 800 {}
N 1580 90 1580 130 {}
N 160 520 200 520 {}
N 1670 -20 1700 -20 {}
N 1700 -140 1700 -60 {}
N 1700 -140 1840 -140 {}
N 1700 -20 1700 800 {}
N 1700 -20 1730 -20 {}
N 1700 800 1800 800 {}
N 1800 730 1800 800 {}
N 1800 800 1880 800 {}
N 1880 730 1880 800 {}
N 1880 800 1960 800 {}
N 1960 730 1960 800 {}
N 1960 800 2040 800 {}
N 200 460 200 520 {}
N 200 520 240 520 {}
N 2040 730 2040 800 {}
N 2040 800 2120 800 {}
N 2120 730 2120 800 {}
N 2120 800 2200 800 {}
N 2200 730 2200 800 {}
N 2200 800 2280 800 {}
N 2280 730 2280 800 {}
N 240 520 240 600 {}
N 240 520 280 520 {}
N 240 600 380 600 {}
N 260 200 260 260 {}
N 260 200 280 200 {}
N 260 260 260 320 {}
N 260 320 280 320 {}
N 320 -200 320 -130 {}
N 320 -200 560 -200 {}
N 320 -30 320 10 {}
N 320 -70 320 -30 {}
N 320 100 320 170 {}
N 320 100 440 100 {}
N 320 230 320 260 {}
N 320 260 320 290 {}
N 320 350 320 400 {}
N 320 400 320 490 {}
N 320 400 440 400 {}
N 320 550 320 800 {}
N 320 70 320 100 {}
N 320 800 440 800 {}
N 360 -100 440 -100 {}
N 360 40 440 40 {}
N 380 520 380 600 {}
N 380 520 400 520 {}
N 380 600 500 600 {}
N 440 -100 440 40 {}
N 440 -100 520 -100 {}
N 440 40 440 100 {}
N 440 40 520 40 {}
N 440 400 440 490 {}
N 440 400 560 400 {}
N 440 550 440 800 {}
N 440 800 560 800 {}
N 500 520 500 600 {}
N 500 520 520 520 {}
N 560 -200 560 -130 {}
N 560 -30 560 10 {}
N 560 -70 560 -30 {}
N 560 120 560 170 {}
N 560 120 620 120 {}
N 560 230 560 260 {}
N 560 260 560 290 {}
N 560 350 560 400 {}
N 560 400 560 490 {}
N 560 550 560 800 {}
N 560 70 560 120 {}
N 560 800 800 800 {}
N 600 200 620 200 {}
N 600 320 620 320 {}
N 620 120 620 200 {}
N 620 120 800 120 {}
N 620 200 620 320 {}
N 770 220 800 220 {}
N 800 -140 1200 -140 {}
N 800 -140 800 120 {}
N 800 120 800 180 {}
N 800 220 800 800 {}
N 800 220 830 220 {}
N 800 800 1100 800 {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 260 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1840 -140 0 0 {name=p4 lab=THR}
C {devices/ipin.sym} -200 440 0 0 {name=p5 lab=IB}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 40 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 40 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l10 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l11 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 440 100 0 1 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 320 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 320 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 260 0 0 {name=l17 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 560 260 0 1 {name=l18 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 440 400 0 1 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 520 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 520 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 520 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1880 670 0 0 {name=l26 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1960 670 0 0 {name=l27 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l28 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l29 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l30 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 2280 670 0 0 {name=l31 sig_type=std_logic lab=out}
T {Test gate: follower output on ATEST while TEST is high} 2440 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MTGN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MTGP
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {MTGN, MTGP: a few kohm at ss, -40 C, 1.62 V, far above the band with 10 pF} 2440 -160 0 0 0.2 0.2 {}
N 2620 -30 2620 -60 {}
N 2620 -60 2720 -60 {}
N 2720 -60 2720 -30 {}
N 2620 30 2620 60 {}
N 2620 60 2720 60 {}
N 2720 60 2720 30 {}
N 2670 -60 2670 -100 {}
C {devices/lab_pin.sym} 2670 -100 0 1 {name=lt1 sig_type=std_logic lab=out}
N 2720 60 2840 60 {}
C {devices/opin.sym} 2840 60 0 0 {name=p6 lab=ATEST}
N 2620 0 2640 0 {}
C {devices/lab_pin.sym} 2640 0 0 1 {name=lt2 sig_type=std_logic lab=VSS}
N 2720 0 2740 0 {}
C {devices/lab_pin.sym} 2740 0 0 1 {name=lt3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MTIP
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MTIN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {MTIP, MTIN: TEST's complement, static} 2240 380 0 0 0.2 0.2 {}
N 2380 200 2360 200 {}
N 2360 200 2360 300 {}
N 2360 300 2380 300 {}
N 2420 230 2420 270 {}
N 2420 170 2420 150 {}
C {devices/lab_pin.sym} 2420 150 0 1 {name=lt4 sig_type=std_logic lab=VDD}
N 2420 200 2440 200 {}
C {devices/lab_pin.sym} 2440 200 0 1 {name=lt5 sig_type=std_logic lab=VDD}
N 2420 330 2420 350 {}
C {devices/lab_pin.sym} 2420 350 0 1 {name=lt6 sig_type=std_logic lab=VSS}
N 2420 300 2440 300 {}
C {devices/lab_pin.sym} 2440 300 0 1 {name=lt7 sig_type=std_logic lab=VSS}
N 2420 250 2660 250 {}
N 2660 250 2660 0 {}
N 2660 0 2680 0 {}
C {devices/lab_pin.sym} 2660 220 0 0 {name=lt8 sig_type=std_logic lab=test_b}
C {devices/ipin.sym} 2260 250 0 0 {name=p7 lab=TEST}
N 2260 250 2360 250 {}
N 2300 250 2300 0 {}
N 2300 0 2580 0 {}
