* Channel offset by rising and falling ramps
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
* rest, step 25 mV down, ramp up 50 mV, hold, ramp down 50 mV
vsrc src 0 pwl(0 0.9 10u 0.9 11u 0.875 60u 0.875 310u 0.925 400u 0.925 650u 0.875 700u 0.875)
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* filter DC gain, for referring the threshold's own move to the input
dc vsrc 0.875 0.925 0.05
let beta = (v(xdut.filt)[1] - v(xdut.filt)[0])/0.05
set beta = "$&beta"

tran 0.2u 700u
let half = 0.5*v(vdd)[0]
meas tran thr_rest find v(xdut.thr) at=1u
meas tran filt_rest find v(xdut.filt) at=1u
meas tran t_up when v(wake)=$&half rise=1 td=60u
meas tran t_down when v(wake)=$&half fall=1 td=400u
meas tran in_up find v(src) at=$&t_up
meas tran in_down find v(src) at=$&t_down
meas tran thr_up find v(xdut.thr) at=$&t_up
meas tran thr_down find v(xdut.thr) at=$&t_down

* the filter and slicer delays have opposite signs on the two ramps and cancel in the mean
let offset_up_mv = 1e3*((in_up - 0.9) - (thr_up - thr_rest)/$beta)
let offset_down_mv = 1e3*((in_down - 0.9) - (thr_down - thr_rest)/$beta)
let offset_mv = (offset_up_mv + offset_down_mv)/2
print offset_mv offset_up_mv offset_down_mv

* the follower's share, at the slicer's inputs
let follower_mv = (thr_rest - filt_rest)*1e3
print follower_mv
echo "filter_gain = $beta"
.endc
.end
