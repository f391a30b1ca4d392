# OOK pattern and bench tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ook_pattern.tcl]
source [file join $root tests deck.tcl]

# level of a PWL at time t
proc level_at {points t} {
    set previous {}
    foreach {time value} $points {
        if {$time > $t} {
            lassign $previous pt pv
            return [expr {$pv + ($value - $pv)*($t - $pt)/($time - $pt)}]
        }
        set previous [list $time $value]
    }
    return [lindex $points end]
}

proc points_of {line} {
    regsub -all {vsrc src 0 pwl\(|\+|\)} $line " " text
    return [string trim [regsub -all {\s+} $text " "]]
}

set bits [pattern]

test ook-length {364 bits: preamble and three records of 100} -body {
    llength $bits
} -result 364

test ook-preamble {1010 preamble} -body {
    lrange $bits 0 7
} -result {1 0 1 0 1 0 1 0}

test ook-records {dense and sparse records} -body {
    list [lrange $bits 64 73] [lrange $bits 164 173]
} -result {{1 1 1 1 0 1 1 1 1 0} {1 0 0 0 0 1 0 0 0 0}}

test ook-runs {no run longer than four after the preamble} -body {
    longest_run $bits
} -result 4

test ook-runs-counted {a run of five is seen} -body {
    longest_run [concat [lrepeat 64 1] {0 0 0 0 0 1}]
} -result 5

test ook-decode {the source at each bit centre gives the bits back} -body {
    set points [points_of [source_line $bits]]
    set decoded {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        lappend decoded [expr {[level_at $points [expr {($k + 0.5)*100e-6}]] > 0.92}]
    }
    expr {$decoded eq $bits}
} -result 1

test ook-times {times rise strictly and end at 36.4 ms} -body {
    set points [points_of [source_line $bits]]
    set ok 1
    set last -1
    foreach {time value} $points {
        if {$time <= $last} { set ok 0 }
        set last $time
    }
    list $ok [format %.4g $last]
} -result {1 0.0364}

test ook-edges {1 us edges between 0.90 and 0.94 V} -body {
    points_of [source_line {1 0}]
} -result {0 0.900 1e-06 0.940 0.0001 0.940 0.000101 0.900 0.0002 0.900}

test ook-bench-clean {an ideal channel makes no errors; the delay of its 45 kHz pole and 1 us edge} -body {
    set f [run_bench ook [fixture ideal_channel.spice]]
    list [expr {int([dict get $f bit_errors])}] [expr {[dict get $f delay_us] > 2.4 && [dict get $f delay_us] < 3.4}]
} -result {0 1}

test ook-bench-slow {a slower filter shows a longer delay} -body {
    set f [run_bench ook [fixture ideal_channel.spice] {filt_pole 22.5e3}]
    list [expr {int([dict get $f bit_errors])}] [expr {[dict get $f delay_us] > 4.0 && [dict get $f delay_us] < 5.5}]
} -result {0 1}

test ook-bench-inverted {an inverted output errs on every bit} -body {
    expr {int([dict get [run_bench ook [fixture ideal_channel.spice] {invert 1}] bit_errors])}
} -result 300

test ook-bench-stuck {a slicer stuck high never follows the preamble, so every bit counts} -body {
    expr {int([dict get [run_bench ook [fixture ideal_channel.spice] {slicer_offset -1}] bit_errors])}
} -result 300

test ook-bench-overdrive {the smallest overdrive picks the worse side, both ways} -body {
    set up [dict get [run_bench ook [fixture ideal_channel.spice] {thr_offset 0.01}] min_overdrive_mv]
    set down [dict get [run_bench ook [fixture ideal_channel.spice] {thr_offset -0.01}] min_overdrive_mv]
    set none [dict get [run_bench ook [fixture ideal_channel.spice]] min_overdrive_mv]
    list [expr {abs($none - $up - 10) < 1.5}] [expr {abs($none - $down - 10) < 1.5}]
} -result {1 1}

test ook-bench-power {36 uW from 20 uA at 1.8 V} -body {
    format %.2f [dict get [run_bench ook [fixture ideal_channel.spice] {supply_load 90k}] power_uw]
} -result 36.00

cleanupTests
