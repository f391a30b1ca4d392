# Model bench tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
source [file join $root benches ook_pattern.tcl]
set cases [file join $root tests cases]
set blocks [file join $cases model_blocks.spice]
set osdi [file join $root build model channel.osdi]
set work [file join $root build model_tests]
file mkdir $work

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance*abs($expected)} }

# Write a corner header for the ideal blocks
proc header {args} {
    set values [dict merge {vdd 1.8 a0 1000 pole 1000 rout 5k rshunt 20k slicer_gain 1000 slicer_offset 1m drivers 0} $args]
    set lines [list "* ideal corner" ".temp 27"]
    dict for {name value} $values { lappend lines ".param $name=$value" }
    set path [file join $::work header_[incr ::headers].spice]
    bench::write_text $path [join $lines \n]
    return $path
}
set headers 0

# Ideal model parameters: a one-pole RC of 100 kHz, gain 2.2, a fast op-amp
proc first_order {args} {
    dict merge {r1 80e3 r2 1 r3 1 c1 15.9155e-12 c2 1e-18 c2_wire 0 c3 1e-18 c_inp 0 rf 30e3 rg 25e3
        a0 1e7 gbw 1e13 r_out 1 r_out_hf 0.5 t_track 1e-3 gain 1e4 offset 0 hysteresis 1e-3} $args
}

# Filter network

test model-passives {R from DC, C to ground and couplings from AC of the ideal network} -body {
    lassign [model::passives $work [list [header] $blocks]] values c2_out
    set couplings {}
    foreach name [model::couplings] { lappend couplings [format %.4g [expr {[dict get $values $name]*1e12}]] }
    list [near [dict get $values r1] 80e3 1e-6] [near [dict get $values r2] 1e3 1e-6] \
        [near [dict get $values r3] 1e3 1e-6] [near [dict get $values rf] 30e3 1e-6] \
        [near [dict get $values rg] 24e3 1e-6] [near [dict get $values c1] 15.9155e-12 1e-4] \
        [near [dict get $values c2] 0.28e-12 1e-4] [near $c2_out 0.25e-12 1e-4] \
        [near [dict get $values c3] 0.1e-12 1e-4] $couplings
} -result {1 1 1 1 1 1 1 1 1 {0 0.01 0 0 0.005 0 0.5 0}}

test model-passives-drivers {the TRIM drivers' supply current stays out of RG} -body {
    lassign [model::passives $work [list [header drivers 1u] $blocks]] values c2_out
    list [near [dict get $values rg] 24e3 1e-6] [near [dict get $values rf] 30e3 1e-6]
} -result {1 1}

test model-passives-level {the gain network's level at MINUS: 60 of 100 kohm of VDD, at two supplies} -body {
    set result {}
    foreach vdd {1.8 1.5} {
        lassign [model::passives $work [list [header vdd $vdd drivers 1u] $blocks]] values c2_out
        lappend result [near [dict get $values v_gain] [expr {0.6*$vdd}] 1e-6]
    }
    return $result
} -result {1 1}

test model-passives-garbled {a coupling missing from the log fails} -body {
    set saved [info body model::couplings]
    proc model::couplings {} { return {c_n1_n2 c_n1_ground} }
    set code [catch {model::passives $work [list [header] $blocks]} message]
    proc model::couplings {} $saved
    list $code $message
} -result {1 {no figure c_n1_ground_f in the ngspice log}}

test model-network {C2 splits into the MIM array with wiring to OUT, and wiring to ground} -body {
    set header [header]
    lassign [model::network $work [list $header $blocks] $blocks] values c2_out array
    list [near [dict get $values c2] 0.25e-12 1e-4] [near [dict get $values c2_wire] 0.03e-12 1e-3] \
        [near $array 0.2e-12 1e-4]
} -result {1 1 1}

test model-without-mims {only the MIM devices on the node go, in the named cell} -body {
    set text [model::without_mims $blocks filter_network n2]
    list [regexp {xc2 N2 OUT} $text] [regexp {cw_out N2 OUT} $text] [regexp {c0 c0 c1} $text]
} -result {0 1 1}

test model-without-mims-none {a network with no MIM on the node fails} -body {
    model::without_mims $blocks filter_network n1
} -returnCodes error -match glob -result {no MIM device on n1*}

# Op-amp

test model-thevenin {gain and impedance from two known drives} -body {
    set gain {100.0 -20.0}
    set impedance {5000.0 100.0}
    set values [dict create]
    foreach {run vd io} {drive {1.0 0.0} {1e-4 2e-5} inject {1e-3 0.0} {-2e-3 1e-4}} {
        set vo [model::csub [model::cmul $gain $vd] [model::cmul $impedance $io]]
        foreach name {vo io vd} {
            dict set values ${name}_${run}_0_re [lindex [set $name] 0]
            dict set values ${name}_${run}_0_im [lindex [set $name] 1]
        }
    }
    lassign [model::thevenin $values 0] a z
    list [format %.6g [lindex $a 0]] [format %.6g [lindex $a 1]] [format %.6g [lindex $z 0]] [format %.6g [lindex $z 1]]
} -result {100 -20 5000 100}

# Gain and impedance of a Miller op-amp: a0 1000, pole 1 kHz, 1 Mohm falling to 25 kohm
proc miller {frequency} {
    set u [expr {$frequency/1e3}]
    set gain [model::cdiv {1000.0 0.0} [list 1.0 $u]]
    set impedance [model::cdiv [list 1e6 [expr {$u*25e3}]] [list 1.0 $u]]
    list $gain $impedance
}

test model-opamp-fit {a0 and r_out at the low frequency, the pole and r_out_hf at the high one} -body {
    lassign [miller 1.0] gain_low impedance_low
    lassign [miller 40e3] gain_high impedance_high
    set values [model::opamp_fit 1.0 40e3 $gain_low $gain_high $impedance_low $impedance_high]
    list [near [dict get $values a0] 1000 1e-4] [near [dict get $values gbw] 1e6 1e-4] \
        [near [dict get $values r_out] 1e6 1e-4] [near [dict get $values r_out_hf] 25e3 1e-4]
} -result {1 1 1 1}

test model-opamp-fit-sign {an inductive impedance reads a higher r_out_hf} -body {
    lassign [miller 1.0] gain_low impedance_low
    lassign [miller 40e3] gain_high impedance_high
    lassign $impedance_high real imaginary
    set values [model::opamp_fit 1.0 40e3 $gain_low $gain_high $impedance_low [list $real [expr {-$imaginary}]]]
    near [dict get $values r_out_hf] [expr {2*$real - 25e3}] 1e-4
} -result 1

test model-opamp-fit-rising {an impedance that rises above the pole fails} -body {
    lassign [miller 1.0] gain_low impedance_low
    lassign [miller 40e3] gain_high
    model::opamp_fit 1.0 40e3 $gain_low $gain_high $impedance_low {2e6 0.0}
} -returnCodes error -match glob -result {op-amp output resistance above the pole reads*}

test model-opamp-fit-flat {a gain that does not fall fails} -body {
    lassign [miller 1.0] gain_low impedance_low
    lassign [miller 40e3] gain_high impedance_high
    model::opamp_fit 1.0 40e3 $gain_high $gain_low $impedance_low $impedance_high
} -returnCodes error -match glob -result {op-amp gain does not fall*}

test model-opamp {A0, GBW and output resistances of the ideal op-amp under its load} -body {
    set values [model::opamp $work [list [header] $blocks]]
    list [near [dict get $values a0] 1000 1e-3] [near [dict get $values gbw] 1e6 1e-3] \
        [near [dict get $values r_out] 5e3 1e-3] [near [dict get $values r_out_hf] 4e3 1e-3]
} -result {1 1 1 1}

test model-opamp-miller {1 Mohm at DC falling to 25 kohm, under the network's load} -body {
    set values [model::opamp $work [list [header rout 1meg rshunt 25.641026k] $blocks]]
    list [near [dict get $values a0] 1000 1e-3] [near [dict get $values gbw] 1e6 1e-3] \
        [near [dict get $values r_out] 1e6 1e-3] [near [dict get $values r_out_hf] 25e3 1e-3]
} -result {1 1 1 1}

test model-opamp-double {twice the pole reads twice the GBW} -body {
    set values [model::opamp $work [list [header pole 2000] $blocks]]
    near [dict get $values gbw] 2e6 1e-3
} -result 1

# Closed loop

# R2 and R3 are small, so the ideal filter is one pole of 100 kohm and every capacitor on
# N1, N2 and PLUS, C2 and the coupling from PLUS to OUT taken 1 - beta times
test model-filter {-3 dB, DC gain and INP capacitance of the ideal filter} -body {
    set values [model::filter $work [list [header a0 1e6] $blocks]]
    set capacitance [expr {15.9155e-12 + 0.03e-12 + 0.1e-12 + 2e-12 + (1 - 2.25)*(0.25e-12 + 0.5e-12)}]
    set expected [expr {1/(2*3.14159265358979*100e3*$capacitance)}]
    list [near [dict get $values f3db_hz] $expected 0.005] [near [dict get $values dc_gain] 2.25 1e-4] \
        [near [dict get $values c_inp_f] 2e-12 1e-3]
} -result {1 1 1}

# Threshold and slicer

test model-tracker {1 Mohm and 1 nF read 1 ms} -body {
    near [model::tracker $work [list [header a0 1e6] $blocks]] 1e-3 0.002
} -result 1

test model-slicer {offset and gain of the ideal slicer, either sign} -body {
    set plus [model::slicer $work [list [header a0 1e6] $blocks] 1.8]
    set minus [model::slicer $work [list [header a0 1e6 slicer_offset -1m] $blocks] 1.8]
    list [near [dict get $plus offset] 1e-3 0.01] [near [dict get $minus offset] -1e-3 0.01] \
        [near [dict get $plus gain] 1000 0.02] [expr {abs([dict get $plus hysteresis]) < 2e-5}]
} -result {1 1 1 1}

test model-slicer-figures {trips in either order give the mean and the difference} -body {
    set rising {up_low 1.9e-3 up_half 2e-3 up_high 2.1e-3 down_high -0.9e-3 down_half -1e-3 down_low -1.1e-3}
    set falling {up_low -1.1e-3 up_half -1e-3 up_high -0.9e-3 down_high 2.1e-3 down_half 2e-3 down_low 1.9e-3}
    set a [model::slicer_figures $rising 1.8]
    set b [model::slicer_figures $falling 1.8]
    list [format %.4g [dict get $a offset]] [format %.4g [dict get $a hysteresis]] \
        [format %.4g [dict get $b offset]] [format %.4g [dict get $b hysteresis]] \
        [format %.4g [dict get $a gain]]
} -result {0.0005 0.003 0.0005 -0.003 6238}

test model-slicer-order {a rise whose 80% comes before its 20% fails} -body {
    model::slicer_figures {up_low 2.1e-3 up_half 2e-3 up_high 1.9e-3 down_high 0 down_half 0 down_low 0} 1.8
} -returnCodes error -result {slicer rises out of order}

# Noise

test model-noise {only R1' makes noise: 4kTR over the band} -body {
    set total [model::noise $work [list [header a0 1e6] $blocks]]
    set expected [expr {sqrt(4*1.380649e-23*300.15*80e3*(38e3 - 100))}]
    near $total $expected 0.01
} -result 1

test model-noise-sigma {white density and its Gaussian steps} -body {
    list [format %.4g [model::density 1e-6]] [format %.4g [model::noise_sigma 2e-14]]
} -result {2.639e-17 0.0001}

# Model runs

test model-response {the model's one-pole case reads 100 kHz and a gain of 2.2} -body {
    set values [model::model_response $work $osdi 1.8 [first_order]]
    list [near [dict get $values f3db_hz] 100e3 0.005] [near [dict get $values dc_gain] 2.2 1e-4]
} -result {1 1}

test model-response-double {twice C1 reads half} -body {
    near [dict get [model::model_response $work $osdi 1.8 [first_order c1 31.831e-12]] f3db_hz] 50e3 0.005
} -result 1

# a0 100 into half its load reads 50, and the loop with beta 2.2 then 50/(1 + 50/2.2)
test model-response-loaded {the op-amp's output resistance divides its DC gain} -body {
    set values [model::model_response $work $osdi 1.8 [first_order a0 100 r_out 55e3 r_out_hf 1e3]]
    near [dict get $values dc_gain] [expr {50/(1 + 50/2.2)}] 1e-4
} -result 1

# The op-amp's 1 Mohm at DC into RF + RG of 54 kohm leaves a loaded gain of 51.23 for beta 2.25.
# The ideal tracker's 1 Mohm and 1 nF load FILT in the channel and not in the model.
test model-agreement {the model of the ideal channel reads its loaded DC gain and its edge} -body {
    set includes [list [header rout 1meg rshunt 25.641026k] $blocks]
    set parameters [lindex [model::network $work $includes $blocks] 0]
    set parameters [dict merge $parameters [model::opamp $work $includes]]
    set closed [model::filter $work $includes]
    dict set parameters c_inp [dict get $closed c_inp_f]
    set response [model::model_response $work $osdi 1.8 $parameters]
    set loaded [expr {1000*54e3/(54e3 + 1e6)}]
    list [near [dict get $response dc_gain] [expr {2.25*$loaded/($loaded + 2.25)}] 1e-4] \
        [expr {[model::error_pct [dict get $response dc_gain] [dict get $closed dc_gain]] < 0.1}] \
        [expr {[model::error_pct [dict get $response f3db_hz] [dict get $closed f3db_hz]] < 1}]
} -result {1 1 1}

# The same model with the coupling from PLUS to OUT taken to ground reads 6% low, against 0.5% with it
test model-agreement-coupling {a coupling taken to ground moves the edge} -body {
    set includes [list [header rout 1meg rshunt 25.641026k] $blocks]
    set parameters [lindex [model::network $work $includes $blocks] 0]
    set parameters [dict merge $parameters [model::opamp $work $includes]]
    set closed [model::filter $work $includes]
    dict set parameters c_inp [dict get $closed c_inp_f]
    dict set parameters c3 [expr {[dict get $parameters c3] + [dict get $parameters c_plus_filt]}]
    dict set parameters c_plus_filt 0
    set response [model::model_response $work $osdi 1.8 $parameters]
    expr {[model::error_pct [dict get $response f3db_hz] [dict get $closed f3db_hz]] > 4}
} -result 1

test model-error-pct {model against transistors, in both orders} -body {
    list [format %.4f [model::error_pct 45e3 44e3]] [format %.4f [model::error_pct 44e3 45e3]]
} -result {2.2727 2.2222}

test model-error-pct-zero {a transistor figure of zero fails} -body {
    model::error_pct 45e3 0
} -returnCodes error -match glob -result {transistor figure reads 0*}

# Pattern and decisions

test model-pattern {preamble, length, runs of at most four, both bits} -body {
    set bits [model::pattern 10000 20261224]
    set data [lrange $bits 64 end]
    set ones [tcl::mathop::+ {*}$data]
    list [llength $bits] [lrange $bits 0 3] [longest_run $bits] [expr {$ones > 4500 && $ones < 5500}]
} -result {10064 {1 0 1 0} 4 1}

test model-pattern-seed {the same seed repeats and another differs} -body {
    list [expr {[model::pattern 200 5] eq [model::pattern 200 5]}] [expr {[model::pattern 200 5] eq [model::pattern 200 6]}]
} -result {1 0}

test model-count-errors {one error each way, in both orders} -body {
    set sent {1 0 1 1 0}
    set got {1 1 1 0 0}
    list [model::count_errors $sent $got] [model::count_errors $got $sent] [model::count_errors $sent $sent]
} -result {2 2 0}

test model-count-length {unequal lengths fail} -body {
    model::count_errors {1 0 1} {1 0}
} -returnCodes error -result {2 decisions for 3 bits}

test model-decide {levels above the threshold are ones} -body {
    model::decide {0.1 1.7 0.95 0.85} 0.9
} -result {0 1 1 0}

test model-first-rise {a rising crossing after the time, interpolated} -body {
    set times {0 1 2 3 4 5}
    set values {0 2 0 0 1 2}
    list [model::first_rise $times $values 1.0 0] [model::first_rise $times $values 1.0 1.5]
} -result {0.5 4.0}

test model-first-rise-none {no crossing fails} -body {
    model::first_rise {0 1 2} {0 0.5 0.2} 1.0 0
} -returnCodes error -match glob -result {no rising crossing*}

test model-samples {linear between points, outside fails} -body {
    set a [model::samples {0 1 2} {0 10 0} {0.25 1.5}]
    list $a [catch {model::samples {0 1 2} {0 10 0} {2.5}}]
} -result {{2.5 5.0} 1}

test model-waveform-garbled {a garbled waveform line fails} -body {
    set path [makeFile "time v(wake)\n0 0\n1e-6 oops\n2e-6 1.8\n" garbled.data]
    model::read_waveform $path
} -returnCodes error -match glob -result {unparsed waveform line*}

test model-waveform-missing {a missing waveform fails} -body {
    model::read_waveform [file join $work no_such.data]
} -returnCodes error -match glob -result {no file*}

test model-run-pattern {a clean pattern has no errors; a slicer stuck low errs on every bit} -body {
    set clean [model::run_pattern $work $osdi 1.8 [first_order] 200 0.04 0 clean]
    set stuck [model::run_pattern $work $osdi 1.8 [first_order offset 0.5] 200 0.04 0 stuck]
    list [dict get $clean errors] [dict get $stuck errors] [dict get $stuck bits]
} -result {0 200 200}

# Figures in the logs

test model-figure {a printed figure is read} -body {
    bench::figure "x = 1\nf3db_hz = 4.45e+04\n" f3db_hz
} -result 4.45e+04

test model-figure-missing {a missing figure fails} -body {
    bench::figure "c1_f = 5e-11\n" f3db_hz
} -returnCodes error -result {no figure f3db_hz in the ngspice log}

test model-figure-garbled {a garbled figure fails} -body {
    bench::figure "f3db_hz = nan\n" f3db_hz
} -returnCodes error -result {no figure f3db_hz in the ngspice log}

test model-subcircuits {parents are taken whole, and a missing one fails} -body {
    set text [model::subcircuits $blocks {channel filter}]
    list [regexp -all {\.subckt} $text] [catch {model::subcircuits $blocks {channel nothing}}]
} -result {2 1}

test model-no-env {the bench refuses to run outside sign-off} -body {
    set saved [array get env SIGNOFF_*]
    foreach {key value} $saved { unset env($key) }
    set code [catch model::run message]
    foreach {key value} $saved { set env($key) $value }
    list $code [string match "*is not set" $message]
} -result {1 1}

cleanupTests
