* Ideal channel with a trimmed pole, for the trim bench tests
* filter: gain 2 about 0.9 V, one pole at f0*31/(31 - units), units being the code's weight
* swap: TRIM1 and TRIM2 exchanged inside the channel
* ATEST follows FILT through 1 ohm while TEST is high, and is open otherwise
.param f0=40e3 swap=0
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bunits units VSS v = (v(TRIM0) > 0.9 ? 1 : 0) + (swap ? 4 : 2)*(v(TRIM1) > 0.9 ? 1 : 0)
+ + (swap ? 2 : 4)*(v(TRIM2) > 0.9 ? 1 : 0) + 8*(v(TRIM3) > 0.9 ? 1 : 0)
bfilt fraw VSS v = 0.9 + 2*(v(IN) - 0.9)
bladder fraw FILT i = v(fraw, FILT)*31/((31 - v(units))*1k)
cfilt FILT VSS {1/(2*3.14159265*f0*1k)}
batest ATEST VSS i = (v(TEST) > 0.9 ? 1 : 0)*(v(ATEST) - v(FILT))
ropen ATEST VSS 1e12
rwake WAKE VSS 1meg
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
