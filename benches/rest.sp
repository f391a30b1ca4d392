* Channel at rest from both slicer states
.include build/netlist/channel.spice

.param latch_high=1
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

* The second stage's diode nodes are held only while the operating point is solved, then released:
* the low node carries the stage's current, so load_a low is the state that drives WAKE high.
.ic v(xdut.xslicer.load_a)={latch_high ? vdd - 0.6 : vdd - 0.05}
.ic v(xdut.xslicer.load_b)={latch_high ? vdd - 0.05 : vdd - 0.6}

.control
set num_threads=1
let set_ok = 1

* start high
tran 1u 2m 0 5u
let half = 0.5*v(vdd)[0]
meas tran i_high avg i(vdd) from=1m to=2m
meas tran wake_end find v(wake) at=2m
let power_from_high_uw = -i_high*v(vdd)[0]*1e6
let wake_from_high = wake_end gt half
if v(wake)[0] lt half
  let set_ok = 0
end
let n = length(time)
let input_gap_mv = (v(xdut.filt)[n-1] - v(xdut.thr)[n-1])*1e3
set power_high = "$&power_from_high_uw"
set wake_high = "$&wake_from_high"
set gap = "$&input_gap_mv"
set ok_high = "$&set_ok"

* start low
alterparam latch_high=0
reset
tran 1u 2m 0 5u
let half = 0.5*v(vdd)[0]
meas tran i_low avg i(vdd) from=1m to=2m
meas tran wake_end find v(wake) at=2m
let power_from_low_uw = -i_low*v(vdd)[0]*1e6
let wake_from_low = wake_end gt half
let set_ok = $ok_high
if v(wake)[0] gt half
  let set_ok = 0
end

* A state that was not set leaves the figure unprinted, so the row fails rather than reading one state twice.
let rest_power_uw = power_from_low_uw
if $power_high gt power_from_low_uw
  let rest_power_uw = $power_high
end
echo "power_from_high_uw = $power_high"
echo "wake_from_high = $wake_high"
print power_from_low_uw wake_from_low
echo "input_gap_mv = $gap"
if set_ok eq 1
  print rest_power_uw
else
  echo "rest: the slicer did not start in both states"
end
.endc
.end
