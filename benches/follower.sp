* Follower peaking in the channel
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
ac dec 50 1e3 100e6

* follower output against its input FILT, with R_T, C_T and the slicer as its load
let follower_db = db(v(xdut.xtracker.out)/v(xdut.filt))
meas ac low_db find follower_db at=1e3
meas ac peak_db max follower_db
let rel_db = follower_db - low_db
meas ac bandwidth when rel_db=-3 fall=1

let follower_peaking_db = peak_db - low_db
let follower_bw_mhz = bandwidth/1e6
print follower_peaking_db follower_bw_mhz
.endc
.end
