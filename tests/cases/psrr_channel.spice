* Ideal channel with a known supply coupling, for the supply-rejection bench
* filter: signal_gain about 0.9 V behind one pole at filt_pole; supply_gain of VDD added at FILT
* threshold: FILT behind a 2 ms RC; slicer preamp: a gain of 10 to pre_p and pre_n
.param signal_gain=2 supply_gain=0.5 filt_pole=10e3
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bsignal fraw VSS v = 0.9 + signal_gain*(v(IN) - 0.9)
rfilt fraw fsig 1k
cfilt fsig VSS {1/(2*3.14159265*filt_pole*1k)}
bfilt FILT VSS v = v(fsig) + supply_gain*(v(VDD) - 1.8)
rthr FILT THR 1meg
cthr THR VSS 2n
xslicer VDD VSS FILT THR WAKE slicer
.ends
.subckt slicer VDD VSS INP INN OUT
bp pre_p VSS v = 1.2 + 5*(v(INP) - v(INN))
bn pre_n VSS v = 1.2 - 5*(v(INP) - v(INN))
bout OUT VSS v = v(VDD)*(v(pre_p) > v(pre_n) ? 1 : 0)
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
