# Supply ripple helpers

namespace eval ripple {}

# Copy of the OOK deck with a sine of ripple_pp peak-to-peak at ripple_freq on VDD
proc ripple::deck_text {text nominal} {
    set title "* OOK bit errors and supply power\n"
    set supply "\nvdd vdd 0 {vdd}\n"
    if {[string first $title $text] != 0 || [string first $supply $text] < 0} {
        error "the OOK deck has no title or supply line to replace"
    }
    set text [string map [list $title "* OOK bit errors with supply ripple\n.param ripple_pp=$nominal ripple_freq=1e3\n"] $text]
    string map [list $supply "\nvdd vdd 0 dc {vdd} sin({vdd} {ripple_pp/2} {ripple_freq})\n"] $text
}

# Largest amplitude below which every step is free of errors, from a dict of amplitude to errors
proc ripple::largest_clean {errors} {
    set ordered [lsort -real [dict keys $errors]]
    if {![llength $ordered]} { error "no ripple steps" }
    set best ""
    foreach amplitude $ordered {
        if {[dict get $errors $amplitude] != 0} { break }
        set best $amplitude
    }
    set mv [format %g [expr {($best eq "" ? [lindex $ordered 0] : $best)*1e3}]]
    if {$best eq ""} { return "below $mv mV" }
    if {$best == [lindex $ordered end]} { return "at least $mv mV" }
    return "$mv mV"
}
