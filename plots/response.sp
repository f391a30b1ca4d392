* Filter magnitude response for the plots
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
meas ac rel300 find rel_db at=300e3
meas ac wide_db max rel_db from=300e3 to=10e6
if rel300 gt wide_db
  let wide_db = rel300
end
let f3db_khz = f3db/1e3
let atten_300k_db = -rel300
let atten_wide_db = -wide_db
print f3db_khz atten_300k_db atten_wide_db

* write frequency and relative gain
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata response.dat rel_db
.endc
.end
