* Ideal trim segment: 5 kohm with a switch of ron + slope * (V - 0.9) while TRIM0 is high
.subckt filter_network IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
rseg N1 r1_t0 5k
bsw N1 r1_t0 i = v(N1, r1_t0) * (v(TRIM0) > v(VDD)/2 ? 1/({ron} + {slope}*(v(N1) - 0.9)) : 1e-12)
rnext r1_t0 r1_t1 10k
rr2 N1 r2_t0 5k
rin IN r1_t1 60k
ileak N1 VSS {leak}
.ends
