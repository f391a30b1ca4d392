# Bench measurement tests on ideal fixtures

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }
set pi 3.14159265358979

# Loop gain of the ideal blocks: a0 * divider / two poles, as a complex pair
proc loop_gain {f a0 p1 p2 rout} {
    set k [expr {$a0*10e3/(20e3 + $rout)}]
    set re 1.0
    set im 0.0
    foreach p [list $p1 $p2] {
        set x [expr {$f/$p}]
        set d [expr {1.0 + $x*$x}]
        lassign [list [expr {($re + $im*$x)/$d}] [expr {($im - $re*$x)/$d}]] re im
    }
    list [expr {$k*$re}] [expr {$k*$im}]
}

proc crossing {a0 p1 p2 rout} {
    set lo 1e3
    set hi 1e8
    for {set k 0} {$k < 100} {incr k} {
        set mid [expr {sqrt($lo*$hi)}]
        lassign [loop_gain $mid $a0 $p1 $p2 $rout] re im
        if {hypot($re, $im) > 1.0} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

proc margin {a0 p1 p2 rout} {
    set f [crossing $a0 $p1 $p2 $rout]
    lassign [loop_gain $f $a0 $p1 $p2 $rout] re im
    expr {180.0 + atan2($im, $re)*180.0/$::pi}
}

test filter-ac-pole {one pole at 45 kHz: -3 dB there, 16.6 dB down at 300 kHz, DC gain 2} -body {
    set f [run_bench filter_ac [fixture ideal_channel.spice]]
    list [near [dict get $f f3db_khz] 45.0 0.3] [near [dict get $f atten_300k_db] 16.63 0.1] \
        [near [dict get $f dc_gain] 2.0 0.001]
} -result {1 1 1}

test filter-ac-half {a pole at half the frequency reads half} -body {
    set f [run_bench filter_ac [fixture ideal_channel.spice] {filt_pole 22.5e3}]
    list [near [dict get $f f3db_khz] 22.5 0.2] [near [dict get $f atten_300k_db] 22.52 0.1]
} -result {1 1}

test filter-ac-wide-monotonic {a falling response is worst at 300 kHz itself} -body {
    set f [run_bench filter_ac [fixture ideal_channel.spice]]
    list [near [dict get $f atten_wide_db] 16.57 0.05] \
        [expr {abs([dict get $f atten_wide_db] - [dict get $f atten_300k_db]) < 1e-3}]
} -result {1 1}

test filter-ac-wide-climb {a stopband that climbs back to 52 dB down at 5 MHz reads 52 dB} -body {
    set f [run_bench filter_ac [fixture stopband_channel.spice]]
    list [near [dict get $f atten_wide_db] 52.0 0.1] [expr {[dict get $f atten_300k_db] > 70}]
} -result {1 1}

test filter-ac-wide-order {the higher of two peaks wins, whichever comes first} -body {
    set low [run_bench filter_ac [fixture stopband_channel.spice] {low_db -50 high_db -58}]
    set high [run_bench filter_ac [fixture stopband_channel.spice] {low_db -58 high_db -47}]
    list [format %.1f [dict get $low atten_wide_db]] [format %.1f [dict get $high atten_wide_db]]
} -result {50.0 47.0}

test filter-ac-wide-beyond {a peak at 20 MHz, past the band, leaves the one at 700 kHz} -body {
    format %.1f [dict get [run_bench filter_ac [fixture stopband_channel.spice] {high_f 20e6}] atten_wide_db]
} -result 56.0

test filter-ac-wide-short {a sweep that ends at 3 MHz gives no wide figure} -body {
    set f [run_bench filter_ac [fixture stopband_channel.spice] {} 1.8 {{^ac dec 100 100 10e6$} {ac dec 100 100 3e6}}]
    list [dict exists $f atten_wide_db] [dict exists $f atten_300k_db]
} -result {0 1}

test filter-ac-missing {a channel without the filter output fails} -body {
    run_bench filter_ac [fixture inrange_blocks.spice]
} -returnCodes error -match glob -result {ngspice failed on filter_ac*}

test offset-threshold {a follower offset of +4 mV reads +2 mV at the input through a gain of 2} -body {
    format %.2f [dict get [run_bench offset [fixture ideal_channel.spice] {thr_offset 0.004}] offset_mv]
} -result 2.00

test offset-slicer-negative {a slicer offset of -4 mV reads -2 mV} -body {
    format %.2f [dict get [run_bench offset [fixture ideal_channel.spice] {slicer_offset -0.004}] offset_mv]
} -result -2.00

test offset-gain {the same offset through a gain of 4 reads 1 mV} -body {
    format %.2f [dict get [run_bench offset [fixture ideal_channel.spice] {thr_offset 0.004 filt_gain 4}] offset_mv]
} -result 1.00

test offset-delay-cancels {a slow filter shifts the two ramps apart but not their mean} -body {
    set f [run_bench offset [fixture ideal_channel.spice] {thr_offset 0.004 filt_pole 5e3}]
    list [format %.2f [dict get $f offset_mv]] \
        [expr {[dict get $f offset_up_mv] - [dict get $f offset_down_mv] > 1.0}]
} -result {2.00 1}

test offset-no-trip {a channel that never trips gives no offset figure} -body {
    dict exists [run_bench offset [fixture ideal_channel.spice] {slicer_offset 0.2}] offset_mv
} -result 0

test loop-margin {phase margin and crossover of two poles, against the formula} -body {
    set f [run_bench loop [fixture ideal_blocks.spice]]
    set expected [margin 2000 1e3 1e6 1e3]
    list [near [dict get $f pm_deg] $expected 0.5] \
        [near [dict get $f fc_mhz] [expr {[crossing 2000 1e3 1e6 1e3]/1e6}] 0.01]
} -result {1 1}

test loop-margin-lower {a second pole at half the frequency lowers the margin as the formula says} -body {
    set f [run_bench loop [fixture ideal_blocks.spice] {pole2 0.5e6}]
    near [dict get $f pm_deg] [margin 2000 1e3 0.5e6 1e3] 0.5
} -result 1

test loop-zout {closed-loop output impedance at 300 kHz} -body {
    set f [run_bench loop [fixture ideal_blocks.spice]]
    lassign [loop_gain 300e3 2000 1e3 1e6 1e3] re im
    set open [expr {1e3*20e3/21e3}]
    near [dict get $f zout_300k_kohm] [expr {$open/hypot(1.0 + $re, $im)/1e3}] 0.005
} -result 1

test inrange-core {a core current 4% lower at 0.88 V reads 4%, with the output's 92 uA taken out} -body {
    format %.2f [dict get [run_bench inrange [fixture inrange_blocks.spice]] core_drop_pct]
} -result 4.00

test inrange-core-rising {the same current falling the other way reads the same drop} -body {
    format %.2f [dict get [run_bench inrange [fixture inrange_blocks.spice] {core_slope -0.5}] core_drop_pct]
} -result 3.85

test inrange-pair {the lower pair drain sets the figure, either side} -body {
    set a [run_bench inrange [fixture inrange_blocks.spice] {mirror_level 0.70 first_level 0.75}]
    set b [run_bench inrange [fixture inrange_blocks.spice] {mirror_level 0.75 first_level 0.70}]
    list [format %.1f [dict get $a pair_vds_min_mv]] [format %.1f [dict get $b pair_vds_min_mv]] \
        [format %.1f [dict get $a tail_vds_min_mv]]
} -result {190.0 190.0 430.0}

test inrange-no-amp {a deck without the op-amp's tail fails} -body {
    run_bench inrange [fixture ideal_blocks.spice]
} -returnCodes error -match glob -result {ngspice failed on inrange*}

test startup-late {a bias that starts 50 us after the ramp settles in 50 us} -body {
    near [dict get [run_bench startup [fixture ideal_blocks.spice] {t_on 1.05m}] settle_us] 50 2
} -result 1

test startup-later {one that starts 200 us after the ramp reads 200 us} -body {
    near [dict get [run_bench startup [fixture ideal_blocks.spice] {t_on 1.2m}] settle_us] 200 2
} -result 1

test startup-never {a bias that never starts reads the whole window} -body {
    expr {int([dict get [run_bench startup [fixture ideal_blocks.spice] {never 1}] settle_us])}
} -result 500

test rest-both-states {a latch inside its hysteresis holds either state, and the worse power is taken} -body {
    set f [run_bench rest [fixture latch_channel.spice] {high_load 90k low_load 60k}]
    list [expr {int([dict get $f wake_from_high])}] [expr {int([dict get $f wake_from_low])}] \
        [format %.2f [dict get $f power_from_high_uw]] [format %.2f [dict get $f power_from_low_uw]] \
        [format %.2f [dict get $f rest_power_uw]]
} -result {1 0 36.00 54.00 54.00}

test rest-worse-high {the high state drawing more sets the figure the other way round} -body {
    set f [run_bench rest [fixture latch_channel.spice] {high_load 60k low_load 90k}]
    list [format %.2f [dict get $f power_from_high_uw]] [format %.2f [dict get $f rest_power_uw]]
} -result {54.00 54.00}

test rest-offset-sign {a drive beyond the hysteresis rests at its sign from either start} -body {
    set high [run_bench rest [fixture latch_channel.spice] {thr_offset -2m high_load 60k low_load 90k}]
    set low [run_bench rest [fixture latch_channel.spice] {thr_offset 2m high_load 60k low_load 90k}]
    list [expr {int([dict get $high wake_from_high])}] [expr {int([dict get $high wake_from_low])}] \
        [expr {int([dict get $low wake_from_high])}] [expr {int([dict get $low wake_from_low])}] \
        [format %.2f [dict get $low rest_power_uw]]
} -result {1 1 0 0 36.00}

test rest-stuck {a WAKE that does not follow the second stage gives no figure} -body {
    dict exists [run_bench rest [fixture latch_channel.spice] {stuck 1}] rest_power_uw
} -result 0

test rest-no-latch {a channel without the second-stage nodes gives no figure} -body {
    expr {[catch {run_bench rest [fixture ideal_channel.spice]} f] || ![dict exists $f rest_power_uw]}
} -result 1

# signal_gain over supply_gain, less the signal's own pole at 10 kHz
proc rejection {ratio f} { expr {20*log10($ratio) - 10*log10(1 + ($f/10e3)**2)} }

test psrr-known {a supply coupling of 0.5 against a gain of 2 reads 12.04 dB less the pole} -body {
    set f [run_bench psrr [fixture psrr_channel.spice]]
    list [near [dict get $f psrr_100_db] [rejection 4 100] 0.01] [near [dict get $f psrr_1k_db] [rejection 4 1e3] 0.01] \
        [near [dict get $f psrr_10k_db] [rejection 4 10e3] 0.01] [near [dict get $f psrr_30k_db] [rejection 4 30e3] 0.02]
} -result {1 1 1 1}

test psrr-half {half the supply coupling reads 6.02 dB more} -body {
    format %.2f [dict get [run_bench psrr [fixture psrr_channel.spice] {supply_gain 0.25}] psrr_1k_db]
} -result [format %.2f [rejection 8 1e3]]

test psrr-negative {a supply coupling above the signal gain reads below 0 dB} -body {
    format %.2f [dict get [run_bench psrr [fixture psrr_channel.spice] {supply_gain 4}] psrr_100_db]
} -result [format %.2f [rejection 0.5 100]]

test psrr-missing {a channel without the preamp's outputs fails} -body {
    run_bench psrr [fixture ideal_channel.spice]
} -returnCodes error -match glob -result {ngspice failed on psrr*}

test follower-butterworth {a Q of 0.707 at 3 MHz reads no peaking and 3 MHz} -body {
    set f [run_bench follower [fixture follower_channel.spice] {fq 0.7071}]
    list [expr {[dict get $f follower_peaking_db] < 0.01}] [near [dict get $f follower_bw_mhz] 3.0 0.03]
} -result {1 1}

test follower-peaking {Q of 1 and 2 peak by 1.25 and 6.30 dB} -body {
    set one [run_bench follower [fixture follower_channel.spice] {fq 1}]
    set two [run_bench follower [fixture follower_channel.spice] {fq 2}]
    list [near [dict get $one follower_peaking_db] 1.249 0.02] [near [dict get $two follower_peaking_db] 6.301 0.05]
} -result {1 1}

test follower-critical {two equal poles at 3 MHz read 1.93 MHz} -body {
    near [dict get [run_bench follower [fixture follower_channel.spice] {fq 0.5}] follower_bw_mhz] 1.931 0.02
} -result 1

# Peaking of the fixture's follower on the deck's own grid, 50 points a decade from 1 kHz, with or
# without the test bus (1 Mohm and 10 pF behind the gate's 100 ohm) on its output
proc grid_peaking {fq f0 bus} {
    set c 1e-12
    set l [expr {1.0/((2*$::pi*$f0)**2*$c)}]
    set r [expr {sqrt($l/$c)/$fq}]
    set low {}
    set peak -1e9
    for {set k 0} {$k <= 250} {incr k} {
        set w [expr {2*$::pi*1e3*10**($k/50.0)}]
        set yr 0.0
        set yi [expr {$w*$c}]
        if {$bus} {
            set d [expr {1.0 + ($w*1e6*10e-12)**2}]
            set zr [expr {100.0 + 1e6/$d}]
            set zi [expr {-$w*1e6*1e6*10e-12/$d}]
            set m [expr {$zr*$zr + $zi*$zi}]
            set yr [expr {$zr/$m}]
            set yi [expr {$yi - $zi/$m}]
        }
        # gain 1/(1 + (R + jwL)*Y)
        set gr [expr {1.0 + $r*$yr - $w*$l*$yi}]
        set gi [expr {$r*$yi + $w*$l*$yr}]
        set db [expr {-20*log10(hypot($gr, $gi))}]
        if {$low eq ""} { set low $db }
        set peak [expr {max($peak, $db)}]
    }
    expr {$peak - $low}
}

test follower-test-bus {TEST high loads a Q of 4 with the bus, and the peaking falls as the grid says} -body {
    set f [run_bench follower [fixture follower_channel.spice] {fq 4}]
    list [near [dict get $f follower_peaking_db] [grid_peaking 4 3e6 0] 0.05] \
        [near [dict get $f follower_peaking_test_db] [grid_peaking 4 3e6 1] 0.05] \
        [expr {[dict get $f follower_peaking_test_db] < 4}] [expr {[dict get $f follower_bw_test_mhz] < 2}]
} -result {1 1 1 1}

test follower-test-bus-flat {a Butterworth follower reads no peaking with TEST low and none with the bus} -body {
    set f [run_bench follower [fixture follower_channel.spice] {fq 0.7071}]
    list [expr {[dict get $f follower_peaking_db] < 0.01}] [expr {[dict get $f follower_peaking_test_db] < 0.01}] \
        [expr {[dict get $f follower_bw_test_mhz] < [dict get $f follower_bw_mhz]/2}]
} -result {1 1 1}

test follower-missing {a channel without the follower's output node fails} -body {
    run_bench follower [fixture ideal_channel.spice]
} -returnCodes error -match glob -result {ngspice failed on follower*}

# Trim switch sweep on an ideal segment; the deck includes the network alone
proc switch_bench {fixture params} {
    set text [bench_text switch]
    if {![regsub -line {^\.include build/netlist/filter_network\.spice$} $text {.include build/netlist/channel.spice} text]} {
        error "switch does not include the filter network"
    }
    run_deck switch $text $fixture $params
}

proc bench_text {bench} {
    set file [open [file join $::root benches $bench.sp]]
    set text [read $file]
    close $file
    return $text
}

test switch-known {a 400 ohm switch across 5 kohm reads 400 ohm and the segment} -body {
    set f [switch_bench [fixture switch_network.spice] {ron 400 slope 0 leak 3p}]
    list [near [dict get $f ron_090_ohm] 400 1] [near [dict get $f segment_ohm] 5000 5] [near [dict get $f leak_n1_pa] 3.0 0.05]
} -result {1 1 1}

test switch-worst-rising {the worst on-resistance is taken at 1.00 V when it rises} -body {
    set f [switch_bench [fixture switch_network.spice] {ron 400 slope 1000 leak 0}]
    list [near [dict get $f ron_100_ohm] 500 1] [near [dict get $f ron_max_ohm] 500 1]
} -result {1 1}

test switch-worst-falling {the worst on-resistance is taken at 0.90 V when it falls} -body {
    set f [switch_bench [fixture switch_network.spice] {ron 500 slope -1000 leak 0}]
    list [near [dict get $f ron_090_ohm] 500 1] [near [dict get $f ron_max_ohm] 500 1]
} -result {1 1}

test switch-missing {a network without the segment's node fails} -body {
    switch_bench [fixture ideal_blocks.spice] {ron 400 slope 0 leak 0}
} -returnCodes error -match glob -result {ngspice failed on switch*}

cleanupTests
