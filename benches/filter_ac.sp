* Filter response in the channel
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
ac dec 100 100 10e6

* gain from the source to the filter output, relative to DC
let gain_db = db(v(xdut.filt))
meas ac dc_db find gain_db at=100
let rel_db = gain_db - dc_db
meas ac f3db when rel_db=-3 fall=1
let rel300 = 1e3
meas ac rel300 find rel_db at=300e3
meas ac ripple_db max rel_db from=100 to=38e3
meas ac edge_db find rel_db at=38e3

* worst point of the stopband up to 10 MHz, with 300 kHz itself off the sweep's grid
* A failed measure keeps the value it had, so a sentinel above any real gain marks a miss. A sweep
* that stops short of either end voids the figure too.
let wide_db = 1e3
meas ac wide_db max rel_db from=300e3 to=10e6
let f_first = frequency[0]
let f_last = frequency[length(frequency) - 1]
let wide_valid = 1
if wide_db ge 1e3
  let wide_valid = 0
end
if rel300 ge 1e3
  let wide_valid = 0
end
if rel300 gt wide_db
  let wide_db = rel300
end
if real(f_first) gt 300e3
  let wide_valid = 0
end
if real(f_last) lt 9.99e6
  let wide_valid = 0
end

let f3db_khz = f3db/1e3
let dc_gain = 10^(dc_db/20)
print f3db_khz dc_gain ripple_db edge_db
if rel300 lt 1e3
  let atten_300k_db = -rel300
  print atten_300k_db
end
if wide_valid eq 1
  let atten_wide_db = -wide_db
  print atten_wide_db
else
  echo "atten_wide: no stopband maximum from 300 kHz to 10 MHz"
end
.endc
.end
