# Plot data readers

namespace eval plots {}

# Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.
# Every row must hold exactly the named columns as finite numbers, and the scale must rise.
proc plots::read_table {path names {least 2}} {
    if {![file readable $path]} { error "no data file at $path" }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $names} {
        error "$path: columns \"[join $header]\", expected a scale and \"[join $names]\""
    }
    set width [llength $header]
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} { error "$path:$line_number: [llength $row] columns, expected $width" }
        foreach value $row {
            if {![regexp $number $value]} { error "$path:$line_number: not a number: $value" }
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path:$line_number: the scale does not rise"
        }
        lappend rows $row
    }
    if {[llength $rows] < $least} { error "$path: [llength $rows] rows, expected at least $least" }
    return $rows
}

# Running rms integral of a noise density from the first frequency.
# Each interval is integrated as a power law between its ends, as ngspice integrates .noise.
proc plots::running_rms {rows} {
    set result {}
    set sum 0.0
    set previous {}
    foreach row $rows {
        lassign $row f density
        if {$f <= 0 || $density <= 0} { error "noise density needs positive frequencies and values ($f, $density)" }
        if {$previous ne {}} {
            lassign $previous f1 d1
            set s1 [expr {$d1*$d1}]
            set s2 [expr {$density*$density}]
            set ratio [expr {$f/$f1}]
            set exponent [expr {log($s2/$s1)/log($ratio)}]
            if {abs($exponent + 1.0) < 1e-9} {
                set sum [expr {$sum + $s1*$f1*log($ratio)}]
            } else {
                set sum [expr {$sum + $s1*$f1/($exponent + 1.0)*(pow($ratio, $exponent + 1.0) - 1.0)}]
            }
        }
        lappend result [list $f $density [expr {sqrt($sum)}]]
        set previous [list $f $density]
    }
    return $result
}

# Add a tEXt chunk to a PNG, after its header chunk
proc plots::png_text {path keyword text} {
    set file [open $path rb]
    set data [read $file]
    close $file
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $data 8 11] Iu length
    set end [expr {8 + 12 + $length}]
    set body "tEXt[encoding convertto iso8859-1 $keyword]\x00[encoding convertto iso8859-1 $text]"
    set chunk [binary format Iu [expr {[string length $body] - 4}]]$body[binary format Iu [zlib crc32 $body]]
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {$end - 1}]]$chunk[string range $data $end end]
    close $file
}

# Text chunks of a PNG, as a dict
proc plots::png_texts {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set result [dict create]
    set at 8
    while {$at + 12 <= [string length $data]} {
        binary scan [string range $data $at [expr {$at + 7}]] Iua4 length type
        if {$type eq "tEXt"} {
            set body [string range $data [expr {$at + 8}] [expr {$at + 7 + $length}]]
            set zero [string first \x00 $body]
            dict set result [string range $body 0 [expr {$zero - 1}]] [string range $body [expr {$zero + 1}] end]
        }
        incr at [expr {12 + $length}]
    }
    return $result
}
