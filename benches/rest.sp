* Channel at rest with no transmission
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9
rsrc src in 20k
xdut vdd 0 in wake channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1u 2m 0 5u
meas tran i_avg avg i(vdd) from=0 to=2m
let rest_power_uw = -i_avg*v(vdd)[0]*1e6

* WAKE level at the end, and how often it toggled
let half = 0.5*v(vdd)[0]
meas tran wake_end find v(wake) at=2m
let wake_high = wake_end gt half
let above = v(wake) gt half
let toggles = 0
let k = 1
let n = length(above)
while k lt n
  if above[k] ne above[k-1]
    let toggles = toggles + 1
  end
  let k = k + 1
end
let wake_toggles = toggles
let input_gap_mv = (v(xdut.filt)[n-1] - v(xdut.thr)[n-1])*1e3
print rest_power_uw wake_high wake_toggles input_gap_mv
.endc
.end
