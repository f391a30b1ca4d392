* Supply rejection referred to the input
.include build/netlist/channel.spice

vdd vdd 0 dc {vdd} ac 0
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* signal from the source, at the preamp's differential output
ac dec 50 10 100e3
let signal = v(xdut.xslicer.pre_p) - v(xdut.xslicer.pre_n)
set signal_plot = "$curplot"

* supply alone, same points
alter @vsrc[acmag]=0
alter @vdd[acmag]=1
ac dec 50 10 100e3
let supply = v(xdut.xslicer.pre_p) - v(xdut.xslicer.pre_n)

* signal gain over supply gain at each frequency
let psrr = db({$signal_plot}.signal) - db(supply)
meas ac psrr_100_db find psrr at=100
meas ac psrr_1k_db find psrr at=1e3
meas ac psrr_10k_db find psrr at=10e3
meas ac psrr_30k_db find psrr at=30e3
let signal_1k = db({$signal_plot}.signal)
meas ac signal_1k_db find signal_1k at=1e3
let supply_1k = db(supply)
meas ac supply_1k_db find supply_1k at=1e3
.endc
.end
