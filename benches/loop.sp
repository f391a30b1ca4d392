* Op-amp loop gain in the filter by double injection
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.9
rsrc src in 20k

* the channel with the loop opened between the op-amp output and everything it drives
xbias vdd 0 ib_opamp ib_tracker ib_slicer bias
xamp vdd 0 plus minus amp_out ib_opamp opamp
vprobe amp_out filt dc 0 ac {vac}
iprobe 0 amp_out dc 0 ac {iac}
xnet in filt plus minus vdd 0 0 0 0 0 filter_network
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 filt thr wake ib_slicer slicer
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1
.param vac=1 iac=0

.control
set num_threads=1

* voltage injection
ac dec 50 100 100e6
let va = v(amp_out)
let vb = v(filt)

* current injection
alterparam vac=0
alterparam iac=1
reset
ac dec 50 100 100e6
let ia = i(vprobe)

* Middlebrook's combination of the two return ratios
let tv = -ac1.va/ac1.vb
let ti = -(ia - 1)/ia
let t = (tv*ti - 1)/(tv + ti + 2)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac t0_db find t_db at=100
meas ac f_cross when t_db=0 fall=1
meas ac phase_cross find t_deg at=$&f_cross
let pm_deg = 180 + phase_cross
let fc_mhz = f_cross/1e6

* closed-loop output impedance seen by the injected current
let z_out = mag(v(amp_out))
meas ac z300 find z_out at=300e3
let zout_300k_kohm = z300/1e3
print pm_deg fc_mhz t0_db zout_300k_kohm
.endc
.end
