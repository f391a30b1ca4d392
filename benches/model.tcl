#!/usr/bin/env tclsh
# Channel model from block runs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]
source [file join $root benches noise_lib.tcl]

namespace eval model {
    variable pi 3.14159265358979
    variable band_low 100.0
    variable band_high 38e3
    variable bit_time 100e-6
    variable edge_time 1e-6
    variable preamble 64
    variable rest 0.9
    variable noise_step 1e-6
    variable sample_step 5e-6
    variable pattern_seed 20261224
    variable noise_seed 7
}

# Subcircuits named in a netlist, as text; each must be there
proc model::subcircuits {path names} {
    set lines [split [bench::read_text $path] \n]
    set result {}
    foreach name $names {
        set inside 0
        set found 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
                set inside 1
                set found 1
            }
            if {$inside} { lappend result $line }
            if {$inside && $first eq ".ends"} { set inside 0 }
        }
        if {!$found} { error "no subcircuit $name in $path" }
    }
    join $result \n
}

# Deck head: title, corner header and cells
proc model::head {title includes} {
    set lines [list "* $title"]
    foreach path $includes { lappend lines ".include $path" }
    join $lines \n
}

# Complex arithmetic on {re im} pairs
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "division by zero in a complex figure" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc model::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Filter network: R from DC currents, C from AC currents at 1 kHz. Each ladder node is driven
# alone with the others at AC ground; its own current gives its whole capacitance and the
# currents into the other nodes give the couplings. The model places C2 as the design does,
# returned to the output, so a slip in the network's wiring moves the transistor filter and
# not the model. The part of N2 that returns to OUT is printed beside them for the record.
proc model::passives_deck {includes} {
    set text [head "model: filter network passives" $includes]
    append text {
xnet in out plus minus vdd 0 0 0 0 0 filter_network
vin in 0 dc 1.00 ac 0
vn1 xnet.n1 0 dc 0.96 ac 0
vn2 xnet.n2 0 dc 0.93 ac 0
vplus plus 0 dc 0.90 ac 0
vout out 0 dc 0.95 ac 0
vminus minus 0 dc 0.90 ac 0
vvdd vdd 0 dc {vdd} ac 0

.control
set num_threads=1

* drops of 40, 30, 30 and 50 mV across R1', R2, R3 and RF
op
let r1_ohm = 0.04/(-i(vin))
let r2_ohm = 0.03/(-i(vin) - i(vn1))
let r3_ohm = 0.03/i(vplus)
let rf_ohm = 0.05/(-i(vout))
print r1_ohm r2_ohm r3_ohm rf_ohm

* RG from MINUS's conductance over 5 mV, so the TRIM drivers' supply current stays out of it and the
* diode at RG's foot is read at its operating point; the network's own level from the current at 0.90 V
dc vminus 0.90 0.905 0.005
let minus_g = (i(vminus)[0] - i(vminus)[1])/0.005
let rg_ohm = 1/(minus_g + i(vout)[0]/0.05)
let level_v = 0.90 + rg_ohm*(i(vminus)[0] + i(vout)[0])
print rg_ohm level_v
}
    set names {}
    foreach {source own couplings} [passive_runs] {
        append text "\n* $source driven alone\nalter @$source\[acmag\] = 1\nac lin 1 1e3 1e3\n"
        append text "let part = -imag(i($source))/(2*pi*1e3)\nset ${own}_f = \"\$&part\"\n"
        lappend names ${own}_f
        foreach {other name} $couplings {
            append text "let part = imag(i($other))/(2*pi*1e3)\nset ${name}_f = \"\$&part\"\n"
            lappend names ${name}_f
        }
        append text "alter @$source\[acmag\] = 0\n"
    }
    foreach name $names { append text "echo \"$name = \$$name\"\n" }
    append text ".endc\n.end"
    return $text
}

# Driven source, its node's capacitance, and the couplings read at the other sources
proc model::passive_runs {} {
    return {
        vn1 c1 {vn2 c_n1_n2 vplus c_n1_plus vout c_n1_filt vminus c_n1_minus}
        vn2 c2 {vout c2_out vplus c_n2_plus vminus c_n2_minus}
        vplus c3 {vout c_plus_filt vminus c_plus_minus}
    }
}

# Couplings between the network's nodes, as the runs read them; C2 itself is N2 to OUT
proc model::couplings {} {
    set names {}
    foreach {source own others} [passive_runs] {
        foreach {other name} $others {
            if {$name ne "c2_out"} { lappend names $name }
        }
    }
    return $names
}

# Each node's capacitance less its couplings goes to ground; N2's keeps C2 to OUT
proc model::passives {dir includes {tag passives}} {
    set deck [file join $dir $tag.sp]
    bench::write_text $deck [passives_deck $includes]
    set text [bench::ngspice $deck [file join $dir $tag.log]]
    set names {r1_ohm r2_ohm r3_ohm rf_ohm rg_ohm level_v c1_f c2_f c2_out_f c3_f}
    foreach name [couplings] { lappend names ${name}_f }
    set values [bench::figures $text $names]
    set result [dict create]
    foreach name {r1 r2 r3 rf rg} { dict set result $name [dict get $values ${name}_ohm] }
    dict set result v_gain [dict get $values level_v]
    foreach name [couplings] { dict set result $name [dict get $values ${name}_f] }
    dict with values {
        dict set result c1 [expr {$c1_f - $c_n1_n2_f - $c_n1_plus_f - $c_n1_filt_f - $c_n1_minus_f}]
        dict set result c2 [expr {$c2_f - $c_n1_n2_f - $c_n2_plus_f - $c_n2_minus_f}]
        dict set result c3 [expr {$c3_f - $c_n1_plus_f - $c_n2_plus_f - $c_plus_filt_f - $c_plus_minus_f}]
    }
    foreach name {r1 r2 r3 rf rg c1 c2 c3} {
        set value [dict get $result $name]
        if {$value <= 0} { error "filter network: $name reads $value" }
    }
    list $result [dict get $values c2_out_f]
}

# Netlist copy without the MIM devices on one node of a cell, for that node's wiring alone
proc model::without_mims {path cell node} {
    set text [string map [list "\n+" " "] [bench::read_text $path]]
    set inside 0
    set removed 0
    set kept {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $words 1]] eq $cell}] }
        if {$first eq ".ends"} { set inside 0 }
        if {$inside && [string match -nocase *cap_mim_m3_1 [lindex $words 3]]
            && ([string equal -nocase [lindex $words 1] $node] || [string equal -nocase [lindex $words 2] $node])} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {!$removed} { error "no MIM device on $node of $cell in $path" }
    join $kept \n
}

# C2 is N2's MIM array, which the model returns to the output wherever the layout returns it.
# A run without N2's MIM devices gives its wiring, split into the part to OUT, which joins C2,
# and the rest, which goes to ground.
proc model::network {dir includes netlist} {
    lassign [passives $dir $includes] parameters c2_out
    set copy [file join $dir without_c2.spice]
    bench::write_text $copy [without_mims $netlist filter_network n2]
    set index [lsearch -exact $includes $netlist]
    if {$index < 0} { error "the cells' netlist is not among the includes" }
    lassign [passives $dir [lreplace $includes $index $index $copy] without_c2] wiring wire_out
    set array [expr {[dict get $parameters c2] - [dict get $wiring c2]}]
    dict set parameters c2 [expr {$array + $wire_out}]
    dict set parameters c2_wire [expr {[dict get $wiring c2] - $wire_out}]
    if {[dict get $parameters c2_wire] < 0} { error "filter network: N2's wiring to ground reads [dict get $parameters c2_wire]" }
    list $parameters $c2_out $array
}

# Op-amp, open loop at the filter's operating point. Large inductors close the DC loop
# through the network and large capacitors drive the inputs at AC.
proc model::opamp_deck {includes frequencies} {
    set text [head "model: op-amp open loop, loaded as in the filter" $includes]
    append text {
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9
rsrc src in 20k
xbias vdd 0 ib_opamp ib_tracker ib_slicer bias
xnet in filt plus minus vdd 0 0 0 0 0 filter_network
lplus plus inp 1e12
cplus inp drive_plus 1e3
vdrive_plus drive_plus 0 dc 0 ac 0
lminus minus inn 1e12
cminus inn drive_minus 1e3
vdrive_minus drive_minus 0 dc 0 ac 0
xamp vdd 0 inp inn out ib_opamp opamp
vmeter out filt dc 0
iinject 0 filt dc 0 ac 0
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 filt thr wake ib_slicer slicer
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
}
    set index 0
    set echoes {}
    foreach frequency $frequencies {
        append text "\n* differential drive, then a current into the output, at $frequency Hz\n"
        foreach {run setting} {drive {alter @vdrive_plus[acmag] = 1} inject {alter @vdrive_plus[acmag] = 0}} {
            append text "$setting\n"
            if {$run eq "inject"} { append text "alter @iinject\[acmag\] = 1\n" }
            append text "ac lin 1 $frequency $frequency\n"
            foreach {name expression} {vo v(out) io i(vmeter) vd v(inp)-v(inn)} {
                set label ${name}_${run}_$index
                append text "let part_re = real($expression)\nlet part_im = imag($expression)\n"
                append text "set ${label}_re = \"\$&part_re\"\nset ${label}_im = \"\$&part_im\"\n"
                lappend echoes ${label}_re ${label}_im
            }
            if {$run eq "inject"} { append text "alter @iinject\[acmag\] = 0\n" }
        }
        incr index
    }
    foreach name $echoes { append text "echo \"$name = \$$name\"\n" }
    append text ".endc\n.end"
    return $text
}

# Thevenin source and impedance from the two runs: vo = a*vd - z*io
proc model::thevenin {values index} {
    foreach run {drive inject} {
        foreach name {vo io vd} {
            set $name$run [list [dict get $values ${name}_${run}_${index}_re] [dict get $values ${name}_${run}_${index}_im]]
        }
    }
    set det [csub [cmul $iodrive $vdinject] [cmul $vddrive $ioinject]]
    set gain [cdiv [csub [cmul $iodrive $voinject] [cmul $vodrive $ioinject]] $det]
    set impedance [cdiv [csub [cmul $vddrive $voinject] [cmul $vdinject $vodrive]] $det]
    list $gain $impedance
}

# Gain and output impedance at the low frequency, the pole through the gain at the high one.
# The impedance shares that pole, as in a Miller op-amp, and falls to r_out_hf above it:
# z*(1 + j*f/pole) = r_out + j*(f/pole)*r_out_hf.
proc model::opamp_fit {low high gain_low gain_high impedance_low impedance_high} {
    set a0 [cabs $gain_low]
    set magnitude [cabs $gain_high]
    if {$a0 <= $magnitude} { error [format "op-amp gain does not fall: %.4g at %g Hz, %.4g at %g Hz" $a0 $low $magnitude $high] }
    set pole [expr {$high/sqrt(($a0/$magnitude)**2 - 1.0)}]
    set r_out [lindex $impedance_low 0]
    if {$r_out <= 0} { error "op-amp output resistance reads $r_out" }
    lassign $impedance_high real imaginary
    set r_out_hf [expr {$real + $imaginary*$pole/$high}]
    if {$r_out_hf <= 0 || $r_out_hf >= $r_out} {
        error [format "op-amp output resistance above the pole reads %.4g ohm against %.4g ohm at DC" $r_out_hf $r_out]
    }
    dict create a0 $a0 gbw [expr {$a0*$pole}] r_out $r_out r_out_hf $r_out_hf
}

proc model::opamp {dir includes {low 1.0} {high 40e3}} {
    set deck [file join $dir opamp.sp]
    bench::write_text $deck [opamp_deck $includes [list $low $high]]
    set text [bench::ngspice $deck [file join $dir opamp.log]]
    set names {}
    foreach index {0 1} {
        foreach run {drive inject} {
            foreach name {vo io vd} { lappend names ${name}_${run}_${index}_re ${name}_${run}_${index}_im }
        }
    }
    set values [bench::figures $text $names]
    lassign [thevenin $values 0] gain_low impedance_low
    lassign [thevenin $values 1] gain_high impedance_high
    opamp_fit $low $high $gain_low $gain_high $impedance_low $impedance_high
}

# Transistor filter's -3 dB and DC gain in the channel, as filter_ac, and the op-amp's INP capacitance
# in the closed loop of a copy with a meter at INP
proc model::filter_deck {includes frequency} {
    set text [head "model: filter response and INP capacitance" $includes]
    append text {
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

rsrc_copy src in_copy 20k
xbias vdd 0 ib_opamp ib_tracker ib_slicer bias
xnet in_copy filt plus minus vdd 0 0 0 0 0 filter_network
vmeter plus inp dc 0
xamp vdd 0 inp minus filt ib_opamp opamp
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 filt thr wake_copy ib_slicer slicer
xload_copy wake_copy 0 0 vlogic vlogic wake_copy_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
ac dec 100 100 3e6
let gain_db = db(v(xdut.filt))
meas ac dc_db find gain_db at=100
let rel_db = gain_db - dc_db
meas ac f3db when rel_db=-3 fall=1
let c_inp = imag(i(vmeter)/v(inp))/(2*pi*real(frequency))
}
    append text "meas ac c_inp_f find c_inp at=$frequency\n"
    append text "let f3db_hz = f3db\nlet dc_gain = 10^(dc_db/20)\nprint f3db_hz dc_gain c_inp_f\n.endc\n.end"
    return $text
}

proc model::filter {dir includes {frequency 10e3}} {
    set deck [file join $dir filter.sp]
    bench::write_text $deck [filter_deck $includes $frequency]
    set text [bench::ngspice $deck [file join $dir filter.log]]
    set values [bench::figures $text {f3db_hz dc_gain c_inp_f}]
    if {[dict get $values c_inp_f] <= 0} { error "INP capacitance reads [dict get $values c_inp_f]" }
    return $values
}

# Slicer trips from a slow triangle at INP about FILT, THR from the tracker. The second stage's
# positive feedback defeats a DC sweep (gmin stepping at every point), so the ramp stands in for
# one; at 8 uV/us the slicer's delay moves each trip by a few tens of uV.
proc model::slicer_deck {includes vdd span ramp} {
    set text [head "model: slicer with the tracker, triangle at INP" $includes]
    append text {
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9
rsrc src in 20k
xbias vdd 0 ib_opamp ib_tracker ib_slicer bias
xfilter vdd 0 in filt ib_opamp 0 0 0 0 filter
xtracker vdd 0 filt thr ib_tracker 0 atest tracker
xslicer vdd 0 inp thr wake ib_slicer slicer
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1
}
    set start 10e-6
    set top [expr {$start + $ramp}]
    set stop [expr {$start + 2*$ramp}]
    append text [format "vdiff inp filt dc 0 pwl(0 0 %g %g %g %g %g %g)\n" $start -$span $top $span $stop -$span]
    append text "\n.control\nset num_threads=1\n"
    append text [format "tran 0.5u %g 0 0.5u\n" $stop]
    append text "let difference = v(inp) - v(filt)\n"
    foreach {name level direction} {up_low 0.2 rise up_half 0.5 rise up_high 0.8 rise down_high 0.8 fall down_half 0.5 fall down_low 0.2 fall} {
        set after [expr {$direction eq "rise" ? $start : $top}]
        append text [format "meas tran t_%s when v(wake)=%.6g %s=1 td=%g\n" $name [expr {$level*$vdd}] $direction $after]
        append text "meas tran $name find difference at=t_$name\n"
    }
    append text "print up_low up_half up_high down_high down_half down_low\n.endc\n.end"
    return $text
}

proc model::slicer {dir includes vdd {span 5e-3} {ramp 1e-3}} {
    set deck [file join $dir slicer.sp]
    bench::write_text $deck [slicer_deck $includes $vdd $span $ramp]
    set text [bench::ngspice $deck [file join $dir slicer.log]]
    slicer_figures [bench::figures $text {up_low up_half up_high down_high down_half down_low}] $vdd
}

# Offset is the mean of both trips and hysteresis their difference. Gain is the slope at the
# trip of a tanh to the rails with the same 20 to 80% width on the ramp (atanh 0.6 is ln 4 / 2),
# a lower bound that the regeneration makes steep.
proc model::slicer_figures {values vdd} {
    dict with values {
        if {!($up_low <= $up_half && $up_half <= $up_high)} { error "slicer rises out of order" }
        if {!($down_high >= $down_half && $down_half >= $down_low)} { error "slicer falls out of order" }
        set width [expr {($up_high - $up_low + $down_high - $down_low)/2.0}]
        if {$width <= 0} { error "slicer switches in no input step" }
        dict create offset [expr {($up_half + $down_half)/2.0}] gain [expr {0.5*log(4.0)*$vdd/$width}] \
            hysteresis [expr {$up_half - $down_half}]
    }
}

# Threshold time constant from a step of the channel's input
proc model::tracker_deck {includes step stop} {
    set text [head "model: tracker step in the channel" $includes]
    append text {
vdd vdd 0 {vdd}
vsrc rest 0 dc 0.9
}
    append text "vstep src rest dc 0 pwl(0 0 100u 0 101u $step)\n"
    append text {rsrc src in 20k
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
}
    append text "dc vstep 0 $step $step\n"
    append text {let thr_start = v(xdut.thr)[0]
let thr_end = v(xdut.thr)[1]
let filt_half = (v(xdut.filt)[0] + v(xdut.filt)[1])/2
let thr_target = thr_start + 0.632121*(thr_end - thr_start)
set filt_half = "$&filt_half"
set thr_target = "$&thr_target"
}
    append text "tran 10u $stop 0 10u\n"
    append text {meas tran t_filt when v(xdut.filt)=$filt_half rise=1
meas tran t_thr when v(xdut.thr)=$thr_target rise=1
let t_track_s = t_thr - t_filt
print t_track_s
.endc
.end}
    return $text
}

proc model::tracker {dir includes {step 0.02} {stop 4e-3}} {
    set deck [file join $dir tracker.sp]
    bench::write_text $deck [tracker_deck $includes $step $stop]
    set text [bench::ngspice $deck [file join $dir tracker.log]]
    set t_track [bench::figure $text t_track_s]
    if {$t_track <= 0} { error "tracker time constant reads $t_track" }
    return $t_track
}

# Input-referred noise of the channel, as the noise bench; .noise keeps the default solver
proc model::noise_deck {includes listing} {
    set text [head "model: channel noise referred to IN" $includes]
    append text {
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k noisy=0
xdut vdd 0 in wake 0 0 0 0 0 atest channel
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
}
    variable band_low
    variable band_high
    append text "noise v(xdut.xslicer.pre_p, xdut.xslicer.pre_n) vsrc dec 40 $band_low $band_high 1\n"
    append text "setplot noise2\nprint inoise_total\nprint all > $listing\n.endc\n.end"
    return $text
}

proc model::noise {dir includes} {
    set deck [file join $dir noise.sp]
    set listing [file join $dir noise_devices.txt]
    file delete $listing
    bench::write_text $deck [noise_deck $includes $listing]
    set text [bench::ngspice $deck [file join $dir noise.log]]
    set total [bench::figure $text inoise_total]
    set devices [noise::read $listing]
    noise::check $devices [noise::devices $devices]
    if {$total <= 0} { error "noise reads $total" }
    return $total
}

# White density with the same power over the band
proc model::density {total} {
    variable band_low
    variable band_high
    expr {$total**2/($band_high - $band_low)}
}

# Gaussian steps of one noise step each: their one-sided density at low frequency is 2*sigma^2*step
proc model::noise_sigma {density} {
    variable noise_step
    expr {sqrt($density/(2.0*$noise_step))}
}

# Model deck lines
proc model::model_line {parameters} {
    set words [list ".model channel_model channel"]
    foreach name [lsort [dict keys $parameters]] {
        lappend words [format "%s=%.6e" $name [dict get $parameters $name]]
    }
    join $words " "
}

proc model::model_head {title osdi vdd parameters} {
    join [list "* $title" ".param vdd=$vdd" "vdd vdd 0 {vdd}" \
        "nchannel vdd 0 src filt thr wake channel_model" [model_line $parameters] ".control" \
        "pre_osdi $osdi" ".endc"] \n
}

# Model's -3 dB frequency and DC gain from the source to FILT
proc model::model_ac_deck {osdi vdd parameters} {
    set text [model_head "model: filter response of the model" $osdi $vdd $parameters]
    append text {
vsrc src 0 dc 0.9 ac 1

.control
set num_threads=1
ac dec 100 100 3e6
let gain_db = db(v(filt))
meas ac dc_db find gain_db at=100
let rel_db = gain_db - dc_db
meas ac f3db when rel_db=-3 fall=1
let f3db_hz = f3db
let dc_gain = 10^(dc_db/20)
print f3db_hz dc_gain
.endc
.end}
    return $text
}

proc model::model_response {dir osdi vdd parameters} {
    set deck [file join $dir model_ac.sp]
    bench::write_text $deck [model_ac_deck $osdi $vdd $parameters]
    set values [bench::figures [bench::ngspice $deck [file join $dir model_ac.log]] {f3db_hz dc_gain}]
    if {[dict get $values dc_gain] <= 0} { error "model DC gain reads [dict get $values dc_gain]" }
    return $values
}

# Relative error of the model against the transistors, in percent
proc model::error_pct {model transistor} {
    if {$transistor <= 0} { error "transistor figure reads $transistor" }
    expr {100.0*abs($model/$transistor - 1.0)}
}

# Pattern: 1010 preamble, then seeded random bits with runs of at most four
proc model::pattern {count seed} {
    variable preamble
    set bits {}
    for {set k 0} {$k < $preamble} {incr k} { lappend bits [expr {1 - $k % 2}] }
    set state [expr {$seed & 0xffffffff}]
    if {$state == 0} { set state 1 }
    for {set k 0} {$k < $count} {incr k} {
        set state [expr {($state ^ ($state << 13)) & 0xffffffff}]
        set state [expr {$state ^ ($state >> 17)}]
        set state [expr {($state ^ ($state << 5)) & 0xffffffff}]
        set bit [expr {($state >> 16) & 1}]
        if {[lrange $bits end-3 end] eq [list $bit $bit $bit $bit]} { set bit [expr {1 - $bit}] }
        lappend bits $bit
    }
    return $bits
}

# PWL source of the bits: steps of the amplitude above rest with straight edges
proc model::source_line {name bits amplitude} {
    variable bit_time
    variable edge_time
    variable rest
    set points [list 0 $rest]
    set level $rest
    set index 0
    foreach bit $bits {
        set next [expr {$bit ? $rest + $amplitude : $rest}]
        if {$next != $level} {
            set t [expr {$index*$bit_time}]
            if {$t > 0} { lappend points [format %.7g $t] [format %.6f $level] }
            lappend points [format %.7g [expr {$t + $edge_time}]] [format %.6f $next]
            set level $next
        }
        incr index
    }
    lappend points [format %.7g [expr {$index*$bit_time}]] [format %.6f $level]
    set lines [list "$name data 0 pwl("]
    foreach {t1 v1 t2 v2 t3 v3} $points {
        lappend lines [string trimright "+ $t1 $v1 $t2 $v2 $t3 $v3"]
    }
    lappend lines "+ )"
    join $lines \n
}

proc model::pattern_deck {osdi vdd parameters bits amplitude sigma seed waveform} {
    variable noise_step
    variable sample_step
    variable bit_time
    variable preamble
    set stop [expr {[llength $bits]*$bit_time}]
    set text [model_head "model: long random pattern with noise" $osdi $vdd $parameters]
    append text "\n[source_line vdata $bits $amplitude]\n"
    append text [format "vnoise src data dc 0 trrandom(2 %g 0 %.6e 0)\n" $noise_step $sigma]
    append text ".options seed=$seed interp\n\n.control\nset num_threads=1\n"
    append text [format "tran %g %.7g 0 %g\n" $sample_step $stop $noise_step]
    append text "let noise_rms = sqrt(mean((v(src) - v(data))^2))\n"
    append text "print noise_rms\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata $waveform v(wake)\n.endc\n.end"
    return $text
}

# Wake samples at each bit centre plus the delay, linear between stored points
proc model::read_waveform {path} {
    set lines [split [string trim [bench::read_text $path]] \n]
    if {[llength $lines] < 3} { error "waveform $path is empty" }
    set times {}
    set values {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            error "unparsed waveform line: $line"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    list $times $values
}

proc model::samples {times values instants} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "sample at $t s is outside the waveform" }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0) : $v0}]
    }
    return $result
}

# First rising crossing of a level after a time, linear between stored points
proc model::first_rise {times values level after} {
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne "" && $t > $after && $previous_v <= $level && $value > $level} {
            return [expr {$previous_t + ($level - $previous_v)*($t - $previous_t)/($value - $previous_v)}]
        }
        set previous_t $t
        set previous_v $value
    }
    error "no rising crossing of $level after $after s"
}

# Bits after the preamble whose decision differs from the bit sent
proc model::count_errors {bits decisions} {
    if {[llength $bits] != [llength $decisions]} {
        error "[llength $decisions] decisions for [llength $bits] bits"
    }
    set errors 0
    foreach bit $bits decision $decisions {
        if {$bit != $decision} { incr errors }
    }
    return $errors
}

proc model::decide {samples threshold} {
    set result {}
    foreach value $samples { lappend result [expr {$value > $threshold}] }
    return $result
}

# Long pattern through the model; returns the error count and the run's figures
proc model::run_pattern {dir osdi vdd parameters count amplitude sigma {tag pattern}} {
    variable pattern_seed
    variable noise_seed
    variable bit_time
    variable preamble
    set bits [pattern $count $pattern_seed]
    set deck [file join $dir $tag.sp]
    set waveform [file join $dir $tag.data]
    file delete $waveform
    bench::write_text $deck [pattern_deck $osdi $vdd $parameters $bits $amplitude $sigma $noise_seed $waveform]
    set text [bench::ngspice $deck [file join $dir $tag.log]]
    lassign [read_waveform $waveform] times values
    file delete $waveform

    # delay from the preamble's last rising edge, as in the OOK bench; a WAKE that does not
    # follow within half a bit counts every bit as an error
    set edge [expr {($preamble - 2)*$bit_time}]
    if {[catch {first_rise $times $values [expr {$vdd/2.0}] $edge} rise]} {
        set delay -1
    } else {
        set delay [expr {$rise - $edge}]
    }
    if {$delay < 0 || $delay > $bit_time/2} {
        return [dict create errors $count bits $count delay $delay noise_rms [bench::figure $text noise_rms]]
    }
    set instants {}
    for {set k $preamble} {$k < [llength $bits]} {incr k} {
        lappend instants [expr {($k + 0.5)*$bit_time + $delay}]
    }
    set decisions [decide [samples $times $values $instants] [expr {$vdd/2.0}]]
    set errors [count_errors [lrange $bits $preamble end] $decisions]
    dict create errors $errors bits $count delay $delay noise_rms [bench::figure $text noise_rms]
}

# Every parameter of the model at this corner
proc model::parameters {dir includes netlist vdd} {
    lassign [network $dir $includes $netlist] parameters c2_out array
    set closed [filter $dir $includes]
    dict set parameters c_inp [dict get $closed c_inp_f]
    set parameters [dict merge $parameters [opamp $dir $includes]]
    dict set parameters t_track [tracker $dir $includes]
    set slicer [slicer $dir $includes $vdd]
    set parameters [dict merge $parameters $slicer]
    list $parameters [dict remove $closed c_inp_f] [noise $dir $includes] $c2_out $array
}

# Printed parameters: name, scale and unit
proc model::units {} {
    return {
        r1 1e-3 kohm
        r2 1e-3 kohm
        r3 1e-3 kohm
        rf 1e-3 kohm
        rg 1e-3 kohm
        v_gain 1e3 mv
        c1 1e12 pf
        c2 1e12 pf
        c2_wire 1e12 pf
        c3 1e12 pf
        c_n1_n2 1e15 ff
        c_n1_plus 1e15 ff
        c_n1_filt 1e15 ff
        c_n1_minus 1e15 ff
        c_n2_plus 1e15 ff
        c_n2_minus 1e15 ff
        c_plus_filt 1e15 ff
        c_plus_minus 1e15 ff
        c_inp 1e12 pf
        a0 1.0 vv
        gbw 1e-6 mhz
        r_out 1e-3 kohm
        r_out_hf 1e-3 kohm
        t_track 1e3 ms
        gain 1.0 vv
        offset 1e3 mv
        hysteresis 1e3 mv
    }
}

proc model::run {} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set osdi [file join $root build model channel.osdi]
    if {![file readable $osdi]} { error "no compiled model at $osdi; run make model" }

    # parents from the netlists, leaf cells from sign-off
    set parents [file join $dir parents.spice]
    bench::write_text $parents [subcircuits [file join $root build netlist channel.spice] {channel filter}]
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parents]

    # block runs
    puts "model $corner: block runs at $vdd V, $env(SIGNOFF_TEMP) C"
    lassign [parameters $dir $includes $env(SIGNOFF_NETLIST) $vdd] parameters transistor noise_total c2_out array
    foreach {name scale unit} [units] {
        puts [format "%s_%s = %.6g" $name $unit [expr {[dict get $parameters $name]*$scale}]]
    }
    set beta [expr {1.0 + [dict get $parameters rf]/[dict get $parameters rg]}]
    set density [density $noise_total]
    puts [format "c2_array_pf = %.6g" [expr {$array*1e12}]]
    puts [format "n2_to_out_pf = %.6g" [expr {$c2_out*1e12}]]
    puts [format "beta = %.5g" $beta]
    puts [format "offset_in_mv = %.4g" [expr {[dict get $parameters offset]/$beta*1e3}]]
    puts [format "noise_uv = %.4g" [expr {$noise_total*1e6}]]
    puts [format "noise_density_nv = %.4g" [expr {sqrt($density)*1e9}]]

    # parameters for runs outside sign-off, in SI units
    set lines {}
    dict for {name value} $parameters { lappend lines "$name $value" }
    lappend lines "noise_density $density" "beta $beta" "vdd $vdd"
    bench::write_text [file join $dir parameters.txt] [join $lines \n]

    # model against the transistor filter
    set response [model_response $dir $osdi $vdd $parameters]
    set f3db_transistor [dict get $transistor f3db_hz]
    set f3db_model [dict get $response f3db_hz]
    puts [format "f3db_transistor_khz = %.4f" [expr {$f3db_transistor/1e3}]]
    puts [format "f3db_khz = %.4f" [expr {$f3db_model/1e3}]]
    puts [format "f3db_error_pct = %.3f" [error_pct $f3db_model $f3db_transistor]]
    puts [format "dc_gain_transistor = %.5f" [dict get $transistor dc_gain]]
    puts [format "dc_gain = %.5f" [dict get $response dc_gain]]
    puts [format "gain_error_pct = %.3f" [error_pct [dict get $response dc_gain] [dict get $transistor dc_gain]]]

    # long random pattern with the noise and the measured offset
    puts "model $corner: 10000 random bits"
    set result [run_pattern $dir $osdi $vdd $parameters 10000 0.04 [noise_sigma $density]]
    puts [format "delay_us = %.3f" [expr {[dict get $result delay]*1e6}]]
    puts [format "pattern_noise_uv = %.4g" [expr {[dict get $result noise_rms]*1e6}]]
    puts "bit_errors = [dict get $result errors]"
    puts "error_bits = [dict get $result bits]"
    puts [format "error_rate = %.6g" [expr {double([dict get $result errors])/[dict get $result bits]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::run message]} {
        puts stderr "model: $message"
        exit 1
    }
}
