v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseband channel} 0 -400 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} 0 -275 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} 0 -250 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} 0 -225 0 0 {name=p_WAKE lab=WAKE}
T {Bias for every block} 200 -120 0 0 0.3 0.3 {}
C {bias.sym} 300 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l13 sel=true lab=VDD}
C {devices/lab_pin.sym} 300 100 0 0 {name=l14 sel=true lab=VSS}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l15 sel=true lab=IB_OPAMP}
C {devices/lab_pin.sym} 380 0 0 1 {name=l16 sel=true lab=IB_TRACKER}
C {devices/lab_pin.sym} 380 40 0 1 {name=l17 sel=true lab=IB_SLICER}
T {Low-pass filter} 600 -120 0 0 0.3 0.3 {}
C {filter.sym} 700 0 0 0 {name=xfilter}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l18 sel=true lab=VDD}
C {devices/lab_pin.sym} 700 70 0 0 {name=l19 sel=true lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 sel=true lab=IN}
C {devices/lab_pin.sym} 780 0 0 1 {name=l21 sel=true lab=FILT}
C {devices/lab_pin.sym} 620 30 0 0 {name=l22 sel=true lab=IB_OPAMP}
T {Baseline tracker} 600 180 0 0 0.3 0.3 {}
C {tracker.sym} 700 300 0 0 {name=xtracker}
C {devices/lab_pin.sym} 700 220 0 0 {name=l23 sel=true lab=VDD}
C {devices/lab_pin.sym} 700 380 0 0 {name=l24 sel=true lab=VSS}
C {devices/lab_pin.sym} 620 280 0 0 {name=l25 sel=true lab=FILT}
C {devices/lab_pin.sym} 780 300 0 1 {name=l26 sel=true lab=THR}
C {devices/lab_pin.sym} 620 320 0 0 {name=l27 sel=true lab=IB_TRACKER}
T {Slicer, no latch} 1000 -120 0 0 0.3 0.3 {}
C {slicer.sym} 1100 0 0 0 {name=xslicer}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l28 sel=true lab=VDD}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l29 sel=true lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l30 sel=true lab=FILT}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l31 sel=true lab=THR}
C {devices/lab_pin.sym} 1180 -10 0 1 {name=l32 sel=true lab=WAKE}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 sel=true lab=IB_SLICER}
T {Wire estimates until drawn} 0 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 40 600 0 0 {name=CW_FILT value=100f m=1}
C {devices/lab_pin.sym} 40 570 0 0 {name=l34 sel=true lab=FILT}
C {devices/lab_pin.sym} 40 630 0 0 {name=l35 sel=true lab=VSS}
C {devices/capa.sym} 140 600 0 0 {name=CW_THR value=50f m=1}
C {devices/lab_pin.sym} 140 570 0 0 {name=l36 sel=true lab=THR}
C {devices/lab_pin.sym} 140 630 0 0 {name=l37 sel=true lab=VSS}
C {devices/capa.sym} 240 600 0 0 {name=CW_IB_OPAMP value=30f m=1}
C {devices/lab_pin.sym} 240 570 0 0 {name=l38 sel=true lab=IB_OPAMP}
C {devices/lab_pin.sym} 240 630 0 0 {name=l39 sel=true lab=VSS}
C {devices/capa.sym} 340 600 0 0 {name=CW_IB_TRACKER value=30f m=1}
C {devices/lab_pin.sym} 340 570 0 0 {name=l40 sel=true lab=IB_TRACKER}
C {devices/lab_pin.sym} 340 630 0 0 {name=l41 sel=true lab=VSS}
C {devices/capa.sym} 440 600 0 0 {name=CW_IB_SLICER value=30f m=1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l42 sel=true lab=IB_SLICER}
C {devices/lab_pin.sym} 440 630 0 0 {name=l43 sel=true lab=VSS}
