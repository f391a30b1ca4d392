* Bias start-up from a supply ramp
.include build/netlist/channel.spice

* ramp time, also for the control block
.param ramp=1m
.csparam ramp_time={ramp}

* the operating point takes the DC value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsrc src 0 dc 0.9
rsrc src in 20k

* the channel with a meter in the op-amp's reference line
xbias vdd 0 ib_meter ib_tracker ib_slicer bias
vmeter ib_meter ib_opamp 0
xamp vdd 0 plus minus filt ib_opamp opamp
xnet in filt plus minus vdd 0 0 0 0 0 filter_network
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 filt thr wake ib_slicer slicer
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1
.include benches/startup_nodeset.spice

* Trapezoidal integration rings from step to step in the meter's branch after a fast ramp,
* which reads as a bias that never settles. Gear integration does not.
.option method=gear

.control
set num_threads=1

* target: the working state at full supply, reached through nodesets
op
let target = i(vmeter)
print target

* ramp, then a 500 us window
let stop = ramp_time + 500u
set stop = "$&stop"
tran 1u $stop
let err = abs(i(vmeter)/op1.target - 1)
meas tran err_end find err at=$stop
let window_us = 500
if err_end gt 0.05
  let settle_us = window_us
else
  meas tran t_last when err=0.05 cross=last
  let settle_us = max(0, (t_last - ramp_time)*1e6)
end
print settle_us
.endc
.end
