* OOK bit errors and supply power
.include build/netlist/channel.spice
.include benches/ook_source.spice

vdd vdd 0 {vdd}
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1u 36.4m 0 2u
let half = 0.5*v(vdd)[0]
set half = "$&half"

* average supply power over the data, after the 64-bit preamble
meas tran i_avg avg i(vdd) from=6.4m to=36.4m
let power_uw = -i_avg*v(vdd)[0]*1e6
set power = "$&power_uw"

* channel delay from the last rising edge of the preamble; a failed measure keeps the start value,
* and a channel that does not follow within half a bit counts every bit as an error
let t_edge = 0
meas tran t_edge when v(wake)=$&half rise=1 td=6.2m
let delay_us = (t_edge - 6.2m)*1e6
let valid = 1
if delay_us lt 0
  let valid = 0
end
if delay_us gt 50
  let valid = 0
end
if valid eq 0
  let delay_us = 0
end
set delay = "$&delay_us"
set valid = "$&valid"

* WAKE at each bit centre plus the delay, against the source at the centre
linearize v(wake) v(src) v(xdut.filt) v(xdut.thr)
let step = 1u
let bits = 300
let k = 0
let bit_errors = 0
let min_overdrive_mv = 1e3
while k lt bits
  let centre = floor((6.4m + (k + 0.5)*100u)/step + 0.5)
  let sample = floor((6.4m + (k + 0.5)*100u + $delay*1u)/step + 0.5)
  let sent = v(src)[centre] gt 0.92
  let got = v(wake)[sample] gt $half
  if sent ne got
    let bit_errors = bit_errors + 1
  end
  let margin = (v(xdut.filt)[sample] - v(xdut.thr)[sample])*1e3
  if sent eq 0
    let margin = -margin
  end
  if margin lt min_overdrive_mv
    let min_overdrive_mv = margin
  end
  let k = k + 1
end
if $valid eq 0
  let bit_errors = bits
end
print bit_errors min_overdrive_mv
echo "power_uw = $power"
echo "delay_us = $delay"
.endc
.end
