* Follower peaking in the channel
.include build/netlist/channel.spice

* the test bus, 10 pF and 1 Mohm, stays on ATEST; test_high raises TEST
.param test_high=0
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
vtest test 0 {vdd*test_high}
xdut vdd 0 in wake 0 0 0 0 test atest channel
cbus atest 0 10p
rbus atest 0 1meg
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

* the same with TEST high and the test bus
alterparam test_high=1
reset
ac dec 50 1e3 100e6
let follower_db = db(v(xdut.xtracker.out)/v(xdut.filt))
meas ac low_db find follower_db at=1e3
meas ac peak_db max follower_db
let rel_db = follower_db - low_db
meas ac bandwidth when rel_db=-3 fall=1

let follower_peaking_test_db = peak_db - low_db
let follower_bw_test_mhz = bandwidth/1e6
print follower_peaking_test_db follower_bw_test_mhz
.endc
.end
