* Ideal channel with a latching slicer, for the rest bench
* filter: unity gain about 0.9 V; threshold: FILT itself behind an offset
* slicer: load_a and load_b latch with 1 mV of hysteresis; load_b high drives WAKE high
* stuck: WAKE held high whatever the latch
* supply: high_load with WAKE high, low_load with WAKE low
.param thr_offset=0 hysteresis=1m high_load=90k low_load=90k stuck=0
.subckt channel VDD VSS IN WAKE TRIM0 TRIM1 TRIM2 TRIM3 TEST ATEST
bfilt FILT VSS v = v(IN)
bthr THR VSS v = v(FILT) + thr_offset
xslicer VDD VSS FILT THR WAKE slicer
bsupply VDD VSS i = v(VDD)*(v(WAKE)/v(VDD)/high_load + (1 - v(WAKE)/v(VDD))/low_load)
.ends
.subckt slicer VDD VSS INP INN OUT
bb target_b VSS v = v(VDD)*(0.5 + 0.5*tanh(1e4*(v(INP) - v(INN) + hysteresis*tanh(20*(v(load_b) - v(load_a))))))
ba target_a VSS v = v(VDD) - v(target_b)
rb target_b load_b 1k
cb load_b VSS 1n
ra target_a load_a 1k
ca load_a VSS 1n
bout OUT VSS v = stuck ? v(VDD) : v(VDD)*(0.5 + 0.5*tanh(20*(v(load_b) - v(load_a))))
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rload A VGND 1g
.ends
