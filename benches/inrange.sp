* Op-amp input range in the filter
.include build/netlist/channel.spice

vdd vdd 0 {vdd}
vsrc src 0 dc 0.92
rsrc src in 20k

* the filter with meters on the op-amp's supply and output
xbias vdd 0 ib_opamp ib_tracker ib_slicer bias
vsupply vdd amp_vdd 0
xamp amp_vdd 0 plus minus amp_out ib_opamp opamp
vout amp_out filt 0
xnet in filt plus minus vdd 0 0 0 0 0 filter_network
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 filt thr wake ib_slicer slicer
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* INP follows the source at DC, 0.88 to 0.96 V
dc vsrc 0.88 0.96 0.01

* tail and sink current: the op-amp's supply current less what its output delivers
let core_ua = (i(vsupply) - i(vout))*1e6
let core_drop_pct = 100*(1 - vecmin(core_ua)/vecmax(core_ua))

* drain-source voltage of the tail and of each side of the input pair
let tail_vds = v(xamp.tail)
let pair_vds = v(xamp.mirror) - v(xamp.tail)
let pair_vds_b = v(xamp.first) - v(xamp.tail)
let tail_vds_min_mv = vecmin(tail_vds)*1e3
let pair_vds_min_mv = min(vecmin(pair_vds), vecmin(pair_vds_b))*1e3
let core_min_ua = vecmin(core_ua)
let core_max_ua = vecmax(core_ua)
print core_drop_pct core_min_ua core_max_ua tail_vds_min_mv pair_vds_min_mv
.endc
.end
