* Channel whose follower is a second-order low-pass of known Q, for the follower bench
* fq: quality factor; f0: natural frequency; C is 1 pF
* TEST high joins the follower's output to ATEST through 100 ohm
.param fq=0.7071 f0=3e6
.subckt tracker IN THR TEST ATEST
rser IN mid {sqrt(1/((2*3.14159265*f0)**2*1e-12)/1e-12)/fq}
lser mid out {1/((2*3.14159265*f0)**2*1e-12)}
cout out 0 1p
rthr out THR 1e12
cthr THR 0 1p
bgate out ATEST i = (v(TEST) > 0.9 ? 1 : 0)*v(out, ATEST)/100
ropen ATEST 0 1e12
.ends
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bfilt FILT VSS v = 0.9 + 2*(v(IN) - 0.9)
xtracker FILT THR TEST ATEST tracker
rwake WAKE VSS 1meg
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
