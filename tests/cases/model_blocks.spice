* Ideal blocks with known answers, for the model bench tests
* network: R1' 80k, R2 and R3 1k, RF 30k, RG 40k to VDD and 60k to VSS (24k in parallel),
* C1 15.9155p (100 kHz with the 20k source), C2 a 0.2 pF MIM and 0.05 pF of wiring to OUT,
* 0.03 pF of wiring from N2 to ground, C3 0.1 pF, couplings of 0.01 pF from N1 to PLUS, 0.005 pF
* from N2 to PLUS and 0.5 pF from PLUS to OUT; only R1' makes noise; a supply current of drivers
* from VDD to VSS stands for the TRIM drivers
* op-amp: gain a0 with one pole, 2 pF at INP, output resistance rout beside rshunt and a
* capacitor that share the gain's pole, so the output resistance falls to rout*rshunt/(rout + rshunt)
* tracker: 1 Mohm and 1 nF; slicer: tanh of gain slicer_gain about slicer_offset
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {w*l*2e-15}
.ends
.subckt filter_network IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
r1 IN N1 80k
c1 N1 VSS 15.9155p
r2 N1 N2 1k noisy=0
xc2 N2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_out N2 OUT 0.05p
cw_ground N2 VSS 0.03p
r3 N2 PLUS 1k noisy=0
c3 PLUS VSS 0.1p
cc_n1_plus N1 PLUS 0.01p
cc_n2_plus N2 PLUS 0.005p
cc_plus_out PLUS OUT 0.5p
rf OUT MINUS 30k noisy=0
rg_top VDD MINUS 40k noisy=0
rg_bottom MINUS VSS 60k noisy=0
idrivers VDD VSS {drivers}
.ends
.subckt opamp VDD VSS INP INN OUT IB
cin INP VSS 2p
bgain g1 VSS v = a0*(v(INP) - v(INN))
r1 g1 n1 1k noisy=0
c1 n1 VSS {1/(2*3.14159265358979*pole*1k)}
bbuf g2 VSS v = 0.5*v(VDD) + v(n1)
rout g2 OUT {rout} noisy=0
rshunt OUT shunt {rshunt} noisy=0
cshunt shunt g2 {1/(2*3.14159265358979*pole*(rout + rshunt))}
rib IB VSS 1meg noisy=0
.ends
.subckt bias VDD VSS IB_OPAMP IB_TRACKER IB_SLICER
ro IB_OPAMP VSS 1meg noisy=0
rt IB_TRACKER VSS 1meg noisy=0
rs IB_SLICER VSS 1meg noisy=0
.ends
.subckt tracker VDD VSS IN THR IB TEST ATEST
rt IN THR 1meg noisy=0
ct THR VSS 1n
rib IB VSS 1meg noisy=0
.ends
.subckt slicer VDD VSS INP INN OUT IB
bpre pre_p VSS v = 10*(v(INP) - v(INN))
vpre pre_n VSS 0
bout OUT VSS v = 0.5*v(VDD)*(1 + tanh(slicer_gain*(v(INP) - v(INN) - slicer_offset)/(0.5*v(VDD))))
rib IB VSS 1meg noisy=0
.ends
.subckt filter VDD VSS IN OUT IB TRIM0 TRIM1 TRIM2 TRIM3
xnet IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 filter_network
xamp VDD VSS PLUS MINUS OUT IB opamp
.ends
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
xbias VDD VSS IB_OPAMP IB_TRACKER IB_SLICER bias
xfilter VDD VSS IN FILT IB_OPAMP TRIM0 TRIM1 TRIM2 TRIM3 filter
xtracker VDD VSS FILT THR IB_TRACKER TEST ATEST tracker
xslicer VDD VSS FILT THR WAKE IB_SLICER slicer
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g noisy=0
.ends
