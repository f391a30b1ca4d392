# Supply ripple deck and steps

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root ripple ripple_lib.tcl]

proc ripple_deck {} {
    set file [open [file join $::root benches ook.sp]]
    set text [read $file]
    close $file
    ripple::deck_text $text 0.02
}

test ripple-deck-lines {the copy carries the sine on VDD and its parameters} -body {
    set text [ripple_deck]
    list [regexp -line {^vdd vdd 0 dc \{vdd\} sin\(\{vdd\} \{ripple_pp/2\} \{ripple_freq\}\)$} $text] \
        [regexp -line {^\.param ripple_pp=0.02 ripple_freq=1e3$} $text] [regexp -line {^vdd vdd 0 \{vdd\}$} $text]
} -result {1 1 0}

test ripple-deck-refused {a deck without the plain supply line is refused} -body {
    ripple::deck_text "* OOK bit errors and supply power\nvdd vdd 0 dc 1.8\n" 0.02
} -returnCodes error -result {the OOK deck has no title or supply line to replace}

test ripple-overdrive {20 mV peak-to-peak at 1 kHz through a gain of 1 takes about 10 mV off the least overdrive} -body {
    set clean [run_deck ook_ripple [ripple_deck] [fixture ideal_channel.spice] {supply_gain 1 ripple_pp 0}]
    set rippled [run_deck ook_ripple [ripple_deck] [fixture ideal_channel.spice] {supply_gain 1 ripple_pp 0.02}]
    set loss [expr {[dict get $clean min_overdrive_mv] - [dict get $rippled min_overdrive_mv]}]
    list [expr {int([dict get $clean bit_errors])}] [expr {int([dict get $rippled bit_errors])}] \
        [expr {$loss > 9.4 && $loss < 10.1}]
} -result {0 0 1}

test ripple-errors {ripple larger than the signal at FILT gives bit errors} -body {
    set f [run_deck ook_ripple [ripple_deck] [fixture ideal_channel.spice] {supply_gain 1 ripple_pp 0.2}]
    expr {[dict get $f bit_errors] > 0}
} -result 1

test ripple-largest {the largest step below the first with errors, in any order} -body {
    list [ripple::largest_clean {0.02 3 0.005 0 0.015 10 0.01 0}] \
        [ripple::largest_clean {0.08 0 0.02 0 0.04 0 0.06 0}] \
        [ripple::largest_clean {0.01 2 0.005 1 0.02 0}]
} -result {{10 mV} {at least 80 mV} {below 5 mV}}

test ripple-largest-empty {no steps is an error} -body {
    ripple::largest_clean {}
} -returnCodes error -result {no ripple steps}

cleanupTests
