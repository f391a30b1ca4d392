v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseband channel} -200 -320 0 0 0.6 0.6 {}
T {Bias for every block} 40 480 0 0 0.3 0.3 {}
C {bias.sym} 150 350 0 0 {name=xbias}
T {Low-pass filter} 340 -120 0 0 0.3 0.3 {}
C {filter.sym} 400 0 0 0 {name=xfilter}
T {Baseline tracker} 640 400 0 0 0.3 0.3 {}
C {tracker.sym} 700 250 0 0 {name=xtracker}
T {Slicer, no latch} 1040 -120 0 0 0.3 0.3 {}
C {slicer.sym} 1100 0 0 0 {name=xslicer}
T {Wire estimates until drawn} 1240 380 0 0 0.3 0.3 {}
C {devices/capa.sym} 1260 500 0 0 {name=CW_FILT value=100f m=1}
C {devices/capa.sym} 1480 500 0 0 {name=CW_THR value=50f m=1}
C {devices/capa.sym} 1700 500 0 0 {name=CW_IB_OPAMP value=30f m=1}
C {devices/capa.sym} 1920 500 0 0 {name=CW_IB_TRACKER value=30f m=1}
C {devices/capa.sym} 2140 500 0 0 {name=CW_IB_SLICER value=30f m=1}
N -150 -200 -150 200 {}
N -150 -200 400 -200 {}
N -150 200 150 200 {}
N -200 -200 -150 -200 {}
N -200 600 150 600 {}
N 0 0 320 0 {}
N 1100 -200 1100 -70 {}
N 1100 600 1260 600 {}
N 1100 70 1100 600 {}
N 1180 -10 1300 -10 {}
N 1260 530 1260 600 {}
N 1260 600 1480 600 {}
N 1480 530 1480 600 {}
N 1480 600 1700 600 {}
N 150 200 150 250 {}
N 150 450 150 600 {}
N 150 600 400 600 {}
N 1700 530 1700 600 {}
N 1700 600 1920 600 {}
N 1920 530 1920 600 {}
N 1920 600 2140 600 {}
N 2140 530 2140 600 {}
N 230 310 280 310 {}
N 230 350 580 350 {}
N 230 390 980 390 {}
N 280 30 280 310 {}
N 280 30 320 30 {}
N 400 -200 400 -70 {}
N 400 -200 700 -200 {}
N 400 600 700 600 {}
N 400 70 400 600 {}
N 480 0 560 0 {}
N 560 -30 1020 -30 {}
N 560 -30 560 0 {}
N 560 0 560 230 {}
N 560 230 620 230 {}
N 580 270 580 350 {}
N 580 270 620 270 {}
N 700 -200 1100 -200 {}
N 700 -200 700 170 {}
N 700 330 700 600 {}
N 700 600 1100 600 {}
N 780 250 860 250 {}
N 860 -10 1020 -10 {}
N 860 -10 860 250 {}
N 980 30 1020 30 {}
N 980 30 980 390 {}
C {devices/iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 1300 -10 0 0 {name=p4 lab=WAKE}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l5 sig_type=std_logic lab=FILT}
C {devices/lab_pin.sym} 860 250 0 1 {name=l6 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 280 310 0 1 {name=l7 sig_type=std_logic lab=IB_OPAMP}
C {devices/lab_pin.sym} 580 350 0 1 {name=l8 sig_type=std_logic lab=IB_TRACKER}
C {devices/lab_pin.sym} 980 390 0 1 {name=l9 sig_type=std_logic lab=IB_SLICER}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l10 sig_type=std_logic lab=FILT}
C {devices/lab_pin.sym} 1480 470 0 0 {name=l11 sig_type=std_logic lab=THR}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l12 sig_type=std_logic lab=IB_OPAMP}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l13 sig_type=std_logic lab=IB_TRACKER}
C {devices/lab_pin.sym} 2140 470 0 0 {name=l14 sig_type=std_logic lab=IB_SLICER}
N 350 70 350 100 {}
C {devices/lab_pin.sym} 350 100 0 1 {name=l21 sig_type=std_logic lab=TRIM0}
C {devices/ipin.sym} -80 40 0 0 {name=p5 lab=TRIM0}
N -80 40 0 40 {}
C {devices/lab_pin.sym} 0 40 0 1 {name=l22 sig_type=std_logic lab=TRIM0}
N 360 70 360 120 {}
C {devices/lab_pin.sym} 360 120 0 1 {name=l23 sig_type=std_logic lab=TRIM1}
C {devices/ipin.sym} -80 70 0 0 {name=p6 lab=TRIM1}
N -80 70 0 70 {}
C {devices/lab_pin.sym} 0 70 0 1 {name=l24 sig_type=std_logic lab=TRIM1}
N 370 70 370 140 {}
C {devices/lab_pin.sym} 370 140 0 1 {name=l25 sig_type=std_logic lab=TRIM2}
C {devices/ipin.sym} -80 100 0 0 {name=p7 lab=TRIM2}
N -80 100 0 100 {}
C {devices/lab_pin.sym} 0 100 0 1 {name=l26 sig_type=std_logic lab=TRIM2}
N 380 70 380 160 {}
C {devices/lab_pin.sym} 380 160 0 1 {name=l27 sig_type=std_logic lab=TRIM3}
C {devices/ipin.sym} -80 130 0 0 {name=p8 lab=TRIM3}
N -80 130 0 130 {}
C {devices/lab_pin.sym} 0 130 0 1 {name=l28 sig_type=std_logic lab=TRIM3}
C {devices/ipin.sym} -80 160 0 0 {name=p9 lab=TEST}
N -80 160 0 160 {}
C {devices/lab_pin.sym} 0 160 0 1 {name=l29 sig_type=std_logic lab=TEST}
N 620 290 600 290 {}
C {devices/lab_pin.sym} 600 290 0 0 {name=l30 sig_type=std_logic lab=TEST}
N 780 290 800 290 {}
C {devices/lab_pin.sym} 800 290 0 1 {name=l31 sig_type=std_logic lab=ATEST}
C {devices/opin.sym} 1300 150 0 0 {name=p10 lab=ATEST}
N 1220 150 1300 150 {}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 sig_type=std_logic lab=ATEST}
T {Trim code and test enable, static} -120 -30 0 0 0.2 0.2 {}
