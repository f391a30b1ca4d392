#!/usr/bin/env tclsh
# Corner crossings table

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/bench_lib.tcl
set config crossings/crossings.toml
set output doc/crossings_table.rst

# Table columns
set filter_columns {
    {filter_ac f3db_khz "-3 dB (kHz)" %.1f}
    {trim f3db_trimmed_khz "Trimmed -3 dB (kHz)" %.1f}
    {filter_ac atten_300k_db "300 kHz (dB)" %.1f}
    {noise vn_in_uv "Noise (uV)" %.1f}
    {trim noise_trimmed_uv "Trimmed noise (uV)" %.1f}
    {trim trim_code "Trim code" %.0f}
    {loop pm_deg "Phase margin (deg)" %.1f}
    {loop zout_300k_kohm "Zout 300 kHz (kohm)" %.2f}
}
set slicer_columns {
    {offset filt_rest "FILT at rest (V)" %.3f}
    {offset filter_gain "Filter gain" %.3f}
    {offset offset_mv "Offset (mV)" %.2f}
    {offset follower_mv "Follower (mV)" %.2f}
}
set startup_columns {
    {startup settle_us "" %.1f}
}

# Read corners and rows
proc read_config {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set corners {}
    set pattern {\{name = "(\w+)", process = "(\w+)", vdd = ([0-9.]+), temp = (-?[0-9]+), res = "(\w+)", cap = "\w+"(?:, params = \{ramp = ([0-9.eE+-]+)\})?\}}
    foreach {- name process vdd temp res ramp} [regexp -all -inline $pattern $text] {
        dict set corners $name [dict create process $process vdd $vdd temp $temp res $res ramp $ramp]
    }
    set rows {}
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block \x02] \x02] 0]
        if {![regexp {\nname = "(\w+)"} $block -> name]
            || ![regexp {\nfigure = "(\w+)\.(\w+)"} $block -> bench figure]
            || ![regexp {\ncorners = \[([^\]]*)\]} $block -> names]} {
            error "$path: a row without a name, a figure or its corners"
        }
        set names [regexp -all -inline {\w+} [string map {\" " "} $names]]
        foreach corner $names {
            if {![dict exists $corners $corner]} { error "$path: row $name names an unknown corner $corner" }
        }
        dict set rows $name [dict create bench $bench figure $figure corners $names]
    }
    if {![dict size $corners] || ![dict size $rows]} { error "$path: no corners or no rows found" }
    list $corners $rows
}

# Run one bench at one corner
proc run_one {bench corner} {
    global config
    set pipe [open |[list signoff sim $config $bench --corner $corner 2>@1]]
    set text [read $pipe]
    set code [catch {close $pipe}]
    set all [bench::sim_figures $text $bench]
    set figures [expr {[dict exists $all $corner] ? [dict get $all $corner] : {}}]
    set verdicts {}
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), (met|missed) on the (\w+): (\S+) (\S*) ?\((.*)\) at (\w+)$} $line \
                 -> row status netlist value unit limit where]} {
            dict set verdicts $row [dict create status $status netlist $netlist value $value unit $unit limit $limit]
        }
    }
    if {$code && ![dict size $verdicts]} { return -code error "signoff sim failed: [string trim $text]" }
    set schematic [bench::schematic_cells $text]
    list $figures $verdicts $schematic
}

# Corner cells
proc corner_cells {corners corner} {
    set c [dict get $corners $corner]
    list [dict get $c process] [format %.2f [dict get $c vdd]] [dict get $c temp] [dict get $c res]
}

proc ramp_text {seconds} {
    if {$seconds eq ""} { return "1 ms" }
    if {$seconds >= 1e-3} { return "[format %g [expr {$seconds*1e3}]] ms" }
    return "[format %g [expr {$seconds*1e6}]] us"
}

# Format one figure
# A missed row is bold, and a failed run reads as such, never as a blank.
proc cell {results bench corner figure fmt} {
    set key [list $bench $corner]
    if {![dict exists $results $key]} { return "" }
    set result [dict get $results $key]
    if {[dict exists $result error]} { return "run failed" }
    if {![dict exists $result figures $figure]} { return "missing" }
    set text [format $fmt [dict get $result figures $figure]]
    if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
    dict for {row verdict} [dict get $result verdicts] {
        if {[dict get $verdict figure] eq $figure && [dict get $verdict status] eq "missed"} {
            return "**$text**"
        }
    }
    return $text
}

# Collect runs from the rows
lassign [read_config $config] corners rows
set runs {}
dict for {corner -} $corners {
    foreach bench {filter_ac noise trim loop offset startup} {
        dict for {row spec} $rows {
            if {[dict get $spec bench] eq $bench && $corner in [dict get $spec corners]
                && [list $bench $corner] ni $runs} {
                lappend runs [list $bench $corner]
            }
        }
    }
}

# Expected figures
set expected {}
foreach column [concat $filter_columns $slicer_columns $startup_columns] {
    dict lappend expected [lindex $column 0] [lindex $column 1]
}

# Run one at a time
set results {}
set failures {}
set sources {}
set start [clock milliseconds]
set count 0
foreach run $runs {
    lassign $run bench corner
    incr count
    puts -nonewline "crossings: $bench at $corner ([format %d $count]/[llength $runs]) "
    flush stdout
    if {[catch {run_one $bench $corner} answer]} {
        puts "failed: $answer"
        dict set results $run error $answer
        lappend failures "$bench at $corner: $answer"
        continue
    }
    lassign $answer figures verdicts schematic
    foreach name $schematic {
        if {$name ni $sources} { lappend sources $name }
    }
    set checked {}
    foreach figure [dict get $expected $bench] {
        if {![dict exists $figures $figure]} { lappend failures "$bench at $corner: no $figure" }
    }
    dict for {row spec} $rows {
        if {[dict get $spec bench] ne $bench || $corner ni [dict get $spec corners]} { continue }
        if {![dict exists $verdicts $row]} {
            lappend failures "$bench at $corner: no verdict on row $row"
            continue
        }
        set verdict [dict get $verdicts $row]
        dict set verdict figure [dict get $spec figure]
        dict set checked $row $verdict
    }
    dict set results $run figures $figures
    dict set results $run verdicts $checked
    puts [join [lmap {row verdict} $checked { format "%s %s %s" $row [dict get $verdict status] [dict get $verdict value] }] ", "]
}
set seconds [expr {([clock milliseconds] - $start)/1000.0}]

# Build corner tables
proc corner_table {columns} {
    global corners results
    set header [list Process "VDD (V)" "Temp (C)" Passives]
    foreach column $columns { lappend header [lindex $column 2] }
    set lines {}
    dict for {corner -} $corners {
        set row [corner_cells $corners $corner]
        set any 0
        foreach column $columns {
            lassign $column bench figure heading fmt
            set text [cell $results $bench $corner $figure $fmt]
            if {$text ne ""} { set any 1 }
            lappend row $text
        }
        if {$any} { lappend lines $row }
    }
    bench::rst_table $header $lines
}

# Build start-up table
set ramps {}
set startup_lines {}
dict for {corner spec} $corners {
    if {![dict exists $results [list startup $corner]]} { continue }
    set ramp [dict get $spec ramp]
    if {$ramp ni $ramps} { lappend ramps $ramp }
    set key [corner_cells $corners $corner]
    dict set startup_lines $key $ramp [cell $results startup $corner settle_us %.1f]
}
set header [list Process "VDD (V)" "Temp (C)" Passives]
foreach ramp $ramps { lappend header "[ramp_text $ramp] ramp (us)" }
set lines {}
dict for {key cells} $startup_lines {
    set row $key
    foreach ramp $ramps { lappend row [expr {[dict exists $cells $ramp] ? [dict get $cells $ramp] : "not run"}] }
    lappend lines $row
}
set startup_table [bench::rst_table $header $lines]

# List misses
set misses {}
foreach run $runs {
    if {![dict exists $results $run verdicts]} { continue }
    lassign $run bench corner
    dict for {row verdict} [dict get $results $run verdicts] {
        if {[dict get $verdict status] eq "missed"} {
            lappend misses "- ``$row`` at ``$corner``: [dict get $verdict value] [dict get $verdict unit] ([dict get $verdict limit])"
        }
    }
}
foreach failure $failures { lappend misses "- failed run, $failure" }
if {![llength $misses]} { lappend misses "- none" }

# Write the table
set file [open $output w]
puts $file ".. Generated by crossings/run.tcl (make crossings) from crossings/crossings.toml. Do not edit."
puts $file ""
puts $file "Figures from simulations with [join [lsort $sources] {, }] from their schematics and every other cell extracted\
    from its layout, one run a bench and crossing. Bold figures miss their row."
puts $file ""
puts $file [bench::rst_heading "Filter (``filter_ac``, ``noise``, ``trim``, ``loop``)"]
puts $file [corner_table $filter_columns]
puts $file ""
puts $file [bench::rst_heading "Slicer and follower (``offset``, nominal die)"]
puts $file [corner_table $slicer_columns]
puts $file ""
puts $file [bench::rst_heading "Bias start-up (``startup``, settling after the ramp)"]
puts $file $startup_table
puts $file ""
puts $file [bench::rst_heading Misses]
puts $file [join $misses \n]
close $file

# Fail on missing figures
puts "crossings: [llength $runs] runs in [format %.0f $seconds] s, table in $output"
bench::exit_on_failures crossings $failures
