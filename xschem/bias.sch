v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias with start-up} -200 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 1 {name=MP2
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
T {diode, regular Vt holds the zero state, W/L=2 for headroom} 820 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MP1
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
T {1:1 with MP2} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=MN1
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
T {unit, weak inversion at 0.5 uA} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MN2A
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
T {MN2A to MN2D, K=4 units of MN1} 740 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MN2B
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
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=MN2C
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MN2D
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
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 480 0 0 {name=R1
L=208
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {98 kOhm sets 0.5 uA at tt} 1040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 0 0 0 {name=MO1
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
T {MO1 to MO3, copies of MP2, 2.6% over 0.5 to 0.9 V} 1580 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 0 0 0 {name=MO2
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
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=MO3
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU1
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
T {MPU1 to MPU12 in series keep it under 0.1 uA} -380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 70 0 0 {name=MPU2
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
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPU3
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
C {sky130_fd_pr/pfet_01v8.sym} 0 210 0 0 {name=MPU4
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
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPU5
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
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MPU6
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
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPU7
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
C {sky130_fd_pr/pfet_01v8.sym} 0 490 0 0 {name=MPU8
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
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPU9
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
C {sky130_fd_pr/pfet_01v8.sym} 0 630 0 0 {name=MPU10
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
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPU11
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
C {sky130_fd_pr/pfet_01v8.sym} 0 770 0 0 {name=MPU12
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
C {sky130_fd_pr/nfet_01v8.sym} 140 900 0 1 {name=MSENSE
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
T {outruns the pull-up once vn is up} 20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=MSTART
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
T {start-up device, pulls vp low while the core is off} 380 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 900 0 0 {name=CW1
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1700 900 0 0 {name=CW2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1800 900 0 0 {name=CW3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1900 900 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {CW1 to CW4: wire estimates} 1580 780 0 0 0.2 0.2 {}
N -200 -100 20 -100 {}
N -200 1000 -40 1000 {}
N -40 0 -20 0 {}
N -40 0 -40 70 {}
N -40 1000 120 1000 {}
N -40 140 -20 140 {}
N -40 140 -40 210 {}
N -40 210 -20 210 {}
N -40 210 -40 280 {}
N -40 280 -20 280 {}
N -40 280 -40 350 {}
N -40 350 -20 350 {}
N -40 350 -40 420 {}
N -40 420 -20 420 {}
N -40 420 -40 490 {}
N -40 490 -20 490 {}
N -40 490 -40 560 {}
N -40 560 -20 560 {}
N -40 560 -40 630 {}
N -40 630 -20 630 {}
N -40 630 -40 700 {}
N -40 70 -20 70 {}
N -40 70 -40 140 {}
N -40 700 -20 700 {}
N -40 700 -40 770 {}
N -40 770 -20 770 {}
N -40 770 -40 1000 {}
N 1000 260 1000 290 {}
N 1000 260 1140 260 {}
N 1000 350 1000 380 {}
N 1000 380 1140 380 {}
N 1080 230 1080 320 {}
N 1080 230 1340 230 {}
N 1080 320 1100 320 {}
N 1140 260 1140 290 {}
N 1140 350 1140 380 {}
N 1140 380 1260 380 {}
N 120 1000 340 1000 {}
N 120 820 120 870 {}
N 120 820 280 820 {}
N 120 930 120 1000 {}
N 1260 1000 1400 1000 {}
N 1260 380 1260 450 {}
N 1260 510 1260 1000 {}
N 1300 -60 1300 0 {}
N 1300 -60 1540 -60 {}
N 1300 0 1360 0 {}
N 1340 230 1340 320 {}
N 1340 230 1400 230 {}
N 1340 320 1360 320 {}
N 1400 -100 1400 -30 {}
N 1400 -100 1600 -100 {}
N 1400 1000 1600 1000 {}
N 1400 230 1400 290 {}
N 1400 30 1400 230 {}
N 1400 350 1400 1000 {}
N 1540 -60 1540 0 {}
N 1540 -60 1740 -60 {}
N 1540 0 1560 0 {}
N 160 900 660 900 {}
N 1600 -100 1600 -30 {}
N 1600 -100 1800 -100 {}
N 1600 1000 1700 1000 {}
N 1600 240 2120 240 {}
N 1600 30 1600 240 {}
N 1600 930 1600 1000 {}
N 1700 1000 1800 1000 {}
N 1700 930 1700 1000 {}
N 1740 -60 1740 0 {}
N 1740 -60 1940 -60 {}
N 1740 0 1760 0 {}
N 1800 -100 1800 -30 {}
N 1800 -100 2000 -100 {}
N 1800 1000 1900 1000 {}
N 1800 180 2120 180 {}
N 1800 30 1800 180 {}
N 1800 930 1800 1000 {}
N 1900 930 1900 1000 {}
N 1940 -60 1940 0 {}
N 1940 0 1960 0 {}
N 20 -100 20 -30 {}
N 20 -100 720 -100 {}
N 20 100 20 110 {}
N 20 170 20 180 {}
N 20 240 20 250 {}
N 20 30 20 40 {}
N 20 310 20 320 {}
N 20 380 20 390 {}
N 20 450 20 460 {}
N 20 520 20 530 {}
N 20 590 20 600 {}
N 20 660 20 670 {}
N 20 730 20 740 {}
N 20 800 20 820 {}
N 20 820 120 820 {}
N 2000 -100 2000 -30 {}
N 2000 120 2120 120 {}
N 2000 30 2000 120 {}
N 280 700 280 820 {}
N 280 700 300 700 {}
N 340 1000 1260 1000 {}
N 340 200 340 670 {}
N 340 200 720 200 {}
N 340 730 340 1000 {}
N 660 230 660 320 {}
N 660 230 800 230 {}
N 660 320 660 900 {}
N 660 320 680 320 {}
N 720 -100 1400 -100 {}
N 720 -100 720 -30 {}
N 720 200 720 260 {}
N 720 260 720 290 {}
N 720 260 860 260 {}
N 720 30 720 60 {}
N 720 350 720 380 {}
N 720 380 860 380 {}
N 720 60 720 200 {}
N 720 60 790 60 {}
N 760 0 790 0 {}
N 790 0 1300 0 {}
N 790 0 790 60 {}
N 800 230 800 320 {}
N 800 230 940 230 {}
N 800 320 820 320 {}
N 860 260 1000 260 {}
N 860 260 860 290 {}
N 860 350 860 380 {}
N 860 380 1000 380 {}
N 940 230 1080 230 {}
N 940 230 940 320 {}
N 940 320 960 320 {}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 1000 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 70 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 490 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 560 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 770 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 900 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 2120 240 0 0 {name=p26 lab=IB_OPAMP}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 2120 180 0 0 {name=p28 lab=IB_TRACKER}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 2120 120 0 0 {name=p30 lab=IB_SLICER}
C {devices/lab_pin.sym} 790 60 0 1 {name=l31 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l32 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1260 380 0 1 {name=l33 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 280 820 0 1 {name=l34 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l35 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l36 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l37 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l38 sig_type=std_logic lab=start}
