* capacitors of a small network
.subckt other A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
.ends
.subckt filter_network IN OUT PLUS MINUS VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 W=19.98 L=19.98 MF=73 m=73
XC2 N2 OUT sky130_fd_pr__cap_mim_m3_1
+ W=19.98 L=21 MF=30 m=30
CW_N1 N1 VSS 50f m=1
CW_PLUS PLUS VSS 0.1p m=1
.ends
