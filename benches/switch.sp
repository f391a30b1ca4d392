* Trim switch on-resistance and leakage
.include build/netlist/filter_network.spice

vdd vdd 0 {vdd}
vtrim0 t0 0 {vdd}
xnet in out plus minus vdd 0 t0 0 0 0 filter_network

* R1's bit-0 switch, N1 to r1_t0, held at 1 mV across with its other neighbours at N1's level
vn1 xnet.n1 0 dc 0.9
vstep xnet.r1_t0 far 1m
efar far 0 xnet.n1 0 1
er1 xnet.r1_t1 0 xnet.n1 0 1
er2 xnet.r2_t0 0 xnet.n1 0 1
ein in 0 xnet.n1 0 1

.control
set num_threads=1

* leakage into N1 with the switch off and every neighbour at its level
alter vstep dc = 0
alter vtrim0 dc = 0
op
let leak = -i(vn1)*1e12
set leak_pa = "$&leak"
let supply = v(vdd)
set supply_level = "$&supply"

* segment with its switch off, then on
alter vstep dc = 1m
dc vn1 0.9 1.0 0.01
let r_off = 1m/i(vn1)
alter vtrim0 dc = $supply_level
dc vn1 0.9 1.0 0.01
let r_on = 1m/i(vn1)
let ron = 1/(1/r_on - 1/dc1.r_off)
let segment = dc1.r_off

* A failed measure keeps its old value, so zero marks a segment that was never found
let segment_min = 0
let ron_090 = 0
let ron_100 = 0
let ron_max = 0
meas dc ron_090 find ron at=0.9
meas dc ron_100 find ron at=1.0
meas dc ron_max max ron
meas dc segment_min min segment
if segment_min gt 100
  if ron_090 gt 0
    let ron_090_ohm = ron_090
    let ron_100_ohm = ron_100
    let ron_max_ohm = ron_max
    let segment_ohm = segment_min
    let leak_n1_pa = $leak_pa
    print ron_090_ohm ron_100_ohm ron_max_ohm segment_ohm leak_n1_pa
  end
else
  echo "switch: no segment between N1 and r1_t0"
end
.endc
.end
