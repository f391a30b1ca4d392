* Input-referred noise at the slicer preamp
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
* the detector's own resistance is left noiseless
rsrc src in 20k noisy=0
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
noise v(xdut.xslicer.pre_p, xdut.xslicer.pre_n) vsrc dec 40 100 38e3 1
setplot noise2
let vn_in_uv = inoise_total*1e6
print vn_in_uv

* integrated contribution of every device, grouped by the post script
print all > noise_devices.txt
.endc
.end
