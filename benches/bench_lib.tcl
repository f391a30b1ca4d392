# Bench helpers

namespace eval bench {}

# Read and write whole files
proc bench::read_text {path} {
    if {![file readable $path]} { error "no file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc bench::write_text {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# Run ngspice on a deck. An error or a failed measure voids the run, because a failed measure
# keeps its old value.
proc bench::ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    set text [read_text $log]
    foreach pattern {{^.*\mError\M.*$} {^.*error:.*$} {^.*meas.*failed.*$} {^.*simulation\(s\) aborted.*$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            error "ngspice on [file tail $deck]: [string trim $line]"
        }
    }
    return $text
}

# One printed figure, "name = number"
proc bench::figure {text name} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $text -> value]} {
        error "no figure $name in the ngspice log"
    }
    return $value
}

proc bench::figures {text names} {
    set result [dict create]
    foreach name $names { dict set result $name [figure $text $name] }
    return $result
}

# Simple reStructuredText table of a header and rows
proc bench::rst_table {header rows} {
    set widths {}
    foreach text $header { lappend widths [string length $text] }
    foreach row $rows {
        set index 0
        foreach text $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $text])}]
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} { lappend lines $rule; continue }
        set cells {}
        foreach text $row width $widths { lappend cells [format %-*s $width $text] }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    join $lines \n
}

# Subsection heading of a generated RST table
proc bench::rst_heading {title} {
    return "$title\n[string repeat ~ [string length $title]]\n"
}

# List the failed runs of a script and exit non-zero, or return when there are none
proc bench::exit_on_failures {tag failures} {
    if {![llength $failures]} { return }
    puts "$tag: [llength $failures] runs failed or lack a figure"
    foreach failure $failures { puts "  $failure" }
    exit 1
}

# Figures that signoff sim prints for one bench, as a dict of "CORNER[ at]" to name and value
proc bench::sim_figures {text bench} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+(?: \\S+=\\S+)*): (.*)\$" $line -> where items]} { continue }
        foreach item [split $items ,] {
            if {![regexp {^\s*(\w+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $item -> name value]} {
                error "unparsed figure in \"$line\": [string trim $item]"
            }
            dict set result $where $name $value
        }
    }
    return $result
}

# Cells that a signoff sim run took from their schematics
proc bench::schematic_cells {text} {
    if {![regexp -line {^Not a sign-off\. Schematic of (.+); runs in } $text -> cells]} {
        error "signoff sim did not say which cells are from schematics"
    }
    set result [split [regsub -all {, | and } $cells \x01] \x01]
    foreach cell $result {
        if {[regexp {^\d+ more$} $cell]} { error "signoff sim cut the list of schematic cells: $cells" }
    }
    return $result
}
