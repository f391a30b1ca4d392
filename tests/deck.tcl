# Bench decks run on an ideal fixture

set root [file dirname [file dirname [file normalize [info script]]]]

# Run a bench deck with the channel replaced by a fixture; returns the printed figures
proc run_bench {bench fixture {params {}} {vdd 1.8} {edits {}}} {
    global root
    set file [open [file join $root benches $bench.sp]]
    set text [read $file]
    close $file
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $text $replacement text]} { error "$bench has no line matching $pattern" }
    }
    run_deck $bench $text $fixture $params $vdd
}

# Run the text of a deck the same way
proc run_deck {bench text fixture {params {}} {vdd 1.8}} {
    global root
    set replacement ".include $fixture"
    foreach {name value} $params { append replacement "\n.param $name=$value" }
    if {![regsub -line {^\.include build/netlist/channel\.spice$} $text $replacement text]} {
        error "$bench does not include the channel"
    }
    set lines [split $text \n]
    set head [list [lindex $lines 0] ".param vdd=$vdd"]
    set dir [file join $root build tests]
    file mkdir $dir
    set deck [file join $dir $bench.sp]
    set file [open $deck w]
    puts $file [join [concat $head [lrange $lines 1 end]] \n]
    close $file
    set here [pwd]
    cd $root
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    file delete $deck
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    if {$code || ![dict size $figures]} { error "ngspice failed on $bench: $output" }
    return $figures
}

proc fixture {name} {
    file join $::root tests cases $name
}
