* Ideal channel with known answers, for bench tests
* filter: gain 2 about 0.9 V, one pole at 45 kHz
* threshold: 2 ms RC behind an offset
* slicer: comparator with an offset and an optional inversion
* supply: a resistor of known current, and supply_gain of VDD's move from 1.8 V added to the filter
.param filt_gain=2 supply_gain=0 filt_pole=45e3 thr_offset=0 slicer_offset=0 invert=0 supply_load=1e12
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bfilt fraw VSS v = 0.9 + filt_gain*(v(IN) - 0.9) + supply_gain*(v(VDD) - 1.8)
rfilt fraw FILT 1k
cfilt FILT VSS {1/(2*3.14159265*filt_pole*1k)}
bthr tsrc VSS v = v(FILT) + thr_offset
rthr tsrc THR 1meg
cthr THR VSS 2n
bcmp cmp VSS v = 0.5 + 0.5*tanh(2000*(v(FILT) - v(THR) - slicer_offset))
rsupply VDD VSS {supply_load}
bwake WAKE VSS v = v(VDD)*(invert ? 1 - v(cmp) : v(cmp))
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
