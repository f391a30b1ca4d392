* Ideal filter whose stopband climbs back, for the wide attenuation test
* main path: gain 2 about 0.9 V through three poles at 10 kHz, below -100 dB past 300 kHz
* leaks: two series RLC band-passes of Q 5, each exactly leak_db below DC at its centre
.param filt_gain=2 main_pole=10e3 low_f=700e3 low_db=-56 high_f=5e6 high_db=-52
.param rq=1k q=5
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bdrive d0 VSS v = filt_gain*(v(IN) - 0.9)
rp1 d0 p1 1k
cp1 p1 VSS {1/(2*3.14159265*main_pole*1k)}
bp1 q1 VSS v = v(p1)
rp2 q1 p2 1k
cp2 p2 VSS {1/(2*3.14159265*main_pole*1k)}
bp2 q2 VSS v = v(p2)
rp3 q2 p3 1k
cp3 p3 VSS {1/(2*3.14159265*main_pole*1k)}
llow d0 low1 {q*rq/(2*3.14159265*low_f)}
clow low1 low2 {1/(q*rq*2*3.14159265*low_f)}
rlow low2 VSS {rq}
lhigh d0 high1 {q*rq/(2*3.14159265*high_f)}
chigh high1 high2 {1/(q*rq*2*3.14159265*high_f)}
rhigh high2 VSS {rq}
bfilt FILT VSS v = 0.9 + v(p3) + 10^(low_db/20)*v(low2) + 10^(high_db/20)*v(high2)
rwake WAKE VSS 1meg
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
