* Ideal leaf blocks with known answers, for bench tests
* op-amp: gain a0 with poles at pole1 and pole2, output resistance rout
* network: beta of 2 from two equal resistors, input straight to PLUS
* bias: 0.5 uA into IB_OPAMP once time passes t_on, and in the operating point;
* vp and vn stand for the nodes that the start-up bench sets
.param a0=2000 pole1=1e3 pole2=1e6 rout=1k t_on=0 never=0
.subckt opamp VDD VSS INP INN OUT IB
bgain g1 VSS v = a0*(v(INP) - v(INN))
r1 g1 n1 1k
c1 n1 VSS {1/(2*3.14159265*pole1*1k)}
bbuf g2 VSS v = v(n1)
r2 g2 n2 1k
c2 n2 VSS {1/(2*3.14159265*pole2*1k)}
bout g3 VSS v = v(n2)
rout g3 OUT {rout}
rib IB VSS 1meg
.ends
.subckt filter_network IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
rin IN PLUS 1k
rf OUT MINUS 10k
rg MINUS VSS 10k
.ends
.subckt bias VDD VSS IB_OPAMP IB_TRACKER IB_SLICER
bref VDD IB_OPAMP i = 0.5u*(v(VDD) > 1.0 ? 1 : 0)*((time <= 0 || (time >= t_on && never == 0)) ? 1 : 0)
rt IB_TRACKER VSS 1meg
rvp vp VSS 1meg
rvn vn VSS 1meg
rs IB_SLICER VSS 1meg
.ends
.subckt tracker VDD VSS IN THR IB TEST ATEST
rt IN THR 1meg
rib IB VSS 1meg
.ends
.subckt slicer VDD VSS INP INN OUT IB
bout OUT VSS v = v(VDD)*(v(INP) > v(INN) ? 1 : 0)
rib IB VSS 1meg
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
