# Trim bench tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]
set cases [file join $root tests cases]
set work [file join $root build trim_tests]
file mkdir $work

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance*abs($expected)} }

# Edge sets of tests/cases/trim_edges.txt in Hz, by name
proc edges {name} {
    foreach line [split [bench::read_text [file join $::cases trim_edges.txt]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} { return [lmap value [lrange $words 1 end] { expr {$value*1e3} }] }
    }
    error "no edge set $name"
}

proc rounded {values} { lmap value $values { format %.3f $value } }

# Header at the test conditions

test trim-header {temperature and supply are replaced, the rest is kept} -body {
    set text [trim::header [bench::read_text [file join $cases trim_header.spice]] 27 1.8]
    list [regexp -all -line {^\.temp 27$} $text] [regexp -all -line {^\.param vdd=1\.8$} $text] \
        [regexp -- {-40|1\.62} $text] [string match "* corner header*" $text]
} -result {1 1 0 1}

test trim-header-no-temp {a header without its temperature fails} -body {
    trim::header ".param vdd=1.62\n" 27 1.8
} -returnCodes error -result {the corner header sets the temperature 0 times}

test trim-header-no-vdd {a header without the supply parameter fails} -body {
    trim::header ".temp -40\n.param vddio=3.3\n" 27 1.8
} -returnCodes error -result {the corner header sets vdd 0 times}

test trim-header-twice {a header that sets the temperature twice fails} -body {
    trim::header ".temp -40\n.param vdd=1.62\n.temp 85\n" 27 1.8
} -returnCodes error -result {the corner header sets the temperature 2 times}

# Sweep listing and its -3 dB

test trim-f3db-known {3 dB under the 100 Hz gain, past a peak, interpolated in log frequency} -body {
    format %.1f [trim::f3db [trim::read_sweep [file join $cases trim_sweep.txt]]]
} -result 44721.4

test trim-f3db-rising {a response that only rises never gives an edge} -body {
    trim::f3db [trim::read_sweep [file join $cases trim_sweep_highpass.txt]]
} -returnCodes error -result {the sweep never falls 3 dB below its gain at 100.0 Hz}

test trim-f3db-no-reference {a sweep that starts above 100 Hz fails} -body {
    trim::f3db [lrange [trim::read_sweep [file join $cases trim_sweep.txt]] 2 end]
} -returnCodes error -result {the sweep does not reach 100.0 Hz}

test trim-sweep-falling {a listing in falling frequency fails} -body {
    trim::read_sweep [file join $cases trim_sweep_falling.txt]
} -returnCodes error -match glob -result {frequency does not rise at 5.0*e+04 Hz in *}

test trim-sweep-garbled {a line of three columns fails} -body {
    trim::read_sweep [file join $cases trim_sweep_garbled.txt]
} -returnCodes error -match glob -result {unparsed sweep line in *: *1.00000000e+03  6.0 0.0}

test trim-sweep-nan {a point that ngspice could not solve fails} -body {
    trim::read_sweep [file join $cases trim_sweep_nan.txt]
} -returnCodes error -match glob -result {unparsed sweep line in *: *4.00000000e+04 nan}

test trim-sweep-missing {a missing listing fails} -body {
    trim::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {no file *no_such_sweep.txt}

test trim-sweep-headless {a listing without its header fails} -body {
    trim::read_sweep [file join $cases trim_edges.txt]
} -returnCodes error -match glob -result {no sweep header in *}

# Code and steps

test trim-pick {the smallest code at or above f_lo, an equal edge included} -body {
    list [trim::pick [edges rising] 46e3] [trim::pick [edges dip] 46e3] [trim::pick [edges dip_reversed] 46e3] \
        [trim::pick [edges exact] 46e3] [trim::pick [edges exact] 46.001e3] [trim::pick [edges exact] 39e3]
} -result {3 3 0 2 3 0}

test trim-pick-never {a range that never reaches f_lo fails} -body {
    trim::pick [edges never] 46e3
} -returnCodes error -result {no code reaches 46.00 kHz; the top code reads 34.00 kHz}

test trim-steps {steps of a rising range} -body {
    set steps [trim::steps [edges rising]]
    list [rounded $steps] [format %.3f [tcl::mathfunc::min {*}$steps]] [format %.3f [tcl::mathfunc::max {*}$steps]]
} -result {{5.000 4.762 4.545 4.348} 4.348 5.000}

test trim-steps-down {a step down reads negative, in either order of the codes} -body {
    set one [trim::steps [edges dip]]
    set two [trim::steps [edges dip_reversed]]
    list [rounded $one] [rounded $two] [format %.3f [tcl::mathfunc::min {*}$one]] [format %.3f [tcl::mathfunc::max {*}$two]]
} -result {{10.000 -4.545 11.905} {-10.638 4.762 -9.091} -4.545 4.762}

test trim-steps-short {one code gives no step} -body {
    trim::steps {40e3}
} -returnCodes error -result {steps need two codes or more}

test trim-bits {code 11 is TRIM0, TRIM1 and TRIM3} -body {
    list [trim::bits 11] [trim::bits 0] [trim::bits 15] [catch {trim::bits 16}]
} -result {{1 1 0 1} {0 0 0 0} {1 1 1 1} 1}

# Sweep deck on the ideal channel

# Corner header, the ideal channel, and the parameters that override its own
proc fixture_includes {args} {
    set header [file join $::work header.spice]
    bench::write_text $header "* ideal corner\n.temp 27\n.param vdd=1.8"
    set params [file join $::work params.spice]
    bench::write_text $params [join [concat {{* fixture parameters}} [lmap {name value} $args { list .param $name=$value }]] \n]
    list $header [file join $::cases trim_channel.spice] $params
}

test trim-sweep-deck {every code reads the pole of its own units at ATEST} -body {
    set edges [trim::sweep $work [fixture_includes] 16]
    set errors {}
    set code 0
    foreach edge $edges {
        # the -3.000 dB point of one pole lies at 0.99763 of the pole
        set expected [expr {40e3*31/(31 - $code)*sqrt(10**0.3 - 1)}]
        if {!([near $edge $expected 5e-4])} { lappend errors "$code: $edge against $expected" }
        incr code
    }
    list [llength $edges] $errors [trim::pick $edges 46e3]
} -result {16 {} 5}

test trim-sweep-swapped {TRIM1 and TRIM2 exchanged make code 4 read below code 3} -body {
    set steps [trim::steps [trim::sweep $work [fixture_includes swap 1] 8]]
    list [expr {[lindex $steps 3] < -5}] [expr {[tcl::mathfunc::min {*}$steps] < 0}]
} -result {1 1}

test trim-sweep-lost-code {a sweep listing that its run did not write fails} -body {
    set saved [info body trim::sweep_deck]
    proc trim::sweep_deck {includes dir codes} [string map {{wrdata [file join $dir sweep_$code.txt] gain_db} {wrdata [file join $dir sweep_[expr {$code ? $code : 1}].txt] gain_db}} $saved]
    set code [catch {trim::sweep $work [fixture_includes] 2} message]
    proc trim::sweep_deck {includes dir codes} $saved
    list $code $message
} -match glob -result {1 {no file */sweep_0.txt}}

test trim-sweep-read-back {a code that the TRIM ports do not carry fails} -body {
    set saved [info body trim::sweep_deck]
    proc trim::sweep_deck {includes dir codes} [string map {{alterparam $name=$bit} {alterparam $name=0}} $saved]
    set code [catch {trim::sweep $work [fixture_includes] 2} message]
    proc trim::sweep_deck {includes dir codes} $saved
    list $code $message
} -result {1 {code 1 reads back as 0 at the TRIM ports}}

# Bench decks at a code

test trim-coded-deck {the channel's TRIM nodes follow the code, the includes replace the netlist} -body {
    set text [trim::coded_deck [bench::read_text [file join $root benches filter_ac.sp]] {/a/header.spice /a/cells.spice} 5]
    list [regexp -all -line {^xdut vdd 0 in wake vdd 0 vdd 0 0 atest channel$} $text] \
        [regexp -all -line {^\.include /a/header\.spice$} $text] [regexp -all -line {^\.include /a/cells\.spice$} $text] \
        [regexp -all {build/netlist} $text]
} -result {1 1 1 0}

test trim-coded-deck-missing {a deck without a channel at code 0 fails} -body {
    trim::coded_deck "* deck\n.include build/netlist/channel.spice\nxdut vdd 0 in wake channel\n" {/a/header.spice} 3
} -returnCodes error -result {the deck has no single channel at code 0}

test trim-coded-filter {filter_ac at code 8 reads the pole of 8 units} -body {
    set text [trim::coded_deck [bench::read_text [file join $root benches filter_ac.sp]] [fixture_includes] 8]
    set deck [file join $work coded.sp]
    bench::write_text $deck $text
    set log [bench::ngspice $deck [file join $work coded.log]]
    near [bench::figure $log f3db_khz] [expr {40.0*31/23*sqrt(10**0.3 - 1)}] 1e-3
} -result 1

cleanupTests
