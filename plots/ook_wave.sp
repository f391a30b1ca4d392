* OOK waveforms for the plots
.include build/netlist/channel.spice
.include benches/ook_source.spice

vdd vdd 0 {vdd}
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1u 20m 0 2u
let half = 0.5*v(vdd)[0]
set half = "$&half"

* channel delay from the last rising edge of the preamble
let t_edge = 0
meas tran t_edge when v(wake)=$&half rise=1 td=6.2m
let delay_us = (t_edge - 6.2m)*1e6
if delay_us lt 0
  echo "ook_wave: WAKE does not follow the preamble"
  quit 1
end
if delay_us gt 50
  echo "ook_wave: WAKE does not follow the preamble"
  quit 1
end
set delay = "$&delay_us"

* WAKE at each bit centre plus the delay, against the source at the centre
linearize v(src) v(xdut.filt) v(xdut.thr) v(wake)
let step = 1u
let bits = 136
let k = 0
let bit_errors = 0
while k lt bits
  let centre = floor((6.4m + (k + 0.5)*100u)/step + 0.5)
  let sample = floor((6.4m + (k + 0.5)*100u + $delay*1u)/step + 0.5)
  let sent = v(src)[centre] gt 0.92
  let got = v(wake)[sample] gt $half
  if sent ne got
    let bit_errors = bit_errors + 1
  end
  let k = k + 1
end
print bit_errors
echo "delay_us = $delay"

* write source, filter output, threshold and WAKE
let in_v = v(src)
let filt_v = v(xdut.filt)
let thr_v = v(xdut.thr)
let wake_v = v(wake)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ook.dat in_v filt_v thr_v wake_v
.endc
.end
