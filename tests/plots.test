# Plot data tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root plots plots_lib.tcl]

proc write_case {name text} {
    set path [makeFile {} $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance*abs($expected)} }

# Log-spaced density rows from f1 to f2, points a decade
proc density_rows {f1 f2 points density} {
    set rows {}
    set count [expr {round(log10($f2/$f1)*$points)}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$f1*pow($f2/$f1, double($k)/$count)}]
        lappend rows [list $f [apply $density $f]]
    }
    return $rows
}

test plots-table {a wrdata file reads as rows of numbers} -body {
    set path [write_case table.dat " frequency      rel_db\n 1.0e+02  -1.0e-06\n 2.0e+02 -3.5e+00\n"]
    plots::read_table $path rel_db
} -result {{1.0e+02 -1.0e-06} {2.0e+02 -3.5e+00}}

test plots-table-missing {a missing data file fails} -body {
    plots::read_table [file join [temporaryDirectory] no_such.dat] rel_db
} -returnCodes error -match glob -result {no data file at*}

test plots-table-columns {other columns than asked for fail} -body {
    plots::read_table [write_case columns.dat " frequency density\n 1 2\n 2 3\n"] rel_db
} -returnCodes error -match glob -result {*expected a scale and "rel_db"}

test plots-table-garbled {a value that is not a number fails} -body {
    plots::read_table [write_case nan.dat " frequency rel_db\n 1 -3\n 2 nan\n"] rel_db
} -returnCodes error -match glob -result {*:3: not a number: nan}

test plots-table-short-row {a row with a missing value fails} -body {
    plots::read_table [write_case short.dat " time a b\n 0 1 2\n 1 1\n"] {a b}
} -returnCodes error -match glob -result {*:3: 2 columns, expected 3}

test plots-table-falling {a scale that does not rise fails} -body {
    plots::read_table [write_case falling.dat " time a\n 2 1\n 1 1\n"] a
} -returnCodes error -match glob -result {*the scale does not rise}

test plots-table-empty {too few rows fail} -body {
    plots::read_table [write_case empty.dat " time a\n 0 1\n"] a
} -returnCodes error -match glob -result {*1 rows, expected at least 2}

test plots-white {10 nV/sqrt(Hz) over 10 kHz is 1 uV} -body {
    set running [plots::running_rms [density_rows 100 10100 40 {f { expr {10e-9} }}]]
    list [lindex $running 0 2] [format %.4g [lindex $running end 2]]
} -result {0.0 1e-06}

test plots-flicker {a 1/f density integrates to its logarithm} -body {
    # 100 nV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f): 1e-14 * ln(1000) over 10 Hz to 10 kHz
    set running [plots::running_rms [density_rows 10 10e3 10 {f { expr {100e-9/sqrt($f)} }}]]
    near [lindex $running end 2] [expr {sqrt(1e-14*log(1000.0))}] 1e-9
} -result 1

test plots-rising {a density rising as f is exact on a coarse grid} -body {
    # S = 1e-20 f^2 over 0 to 1 kHz from 100 Hz: 1e-20 (1e9 - 1e6)/3
    set running [plots::running_rms [density_rows 100 1e3 3 {f { expr {1e-10*$f} }}]]
    near [lindex $running end 2] [expr {sqrt(1e-20*(1e9 - 1e6)/3.0)}] 1e-9
} -result 1

test plots-running-order {the integral only grows along the band} -body {
    set running [plots::running_rms [density_rows 100 38e3 40 {f { expr {1e-7*(1.0 + $f/20e3)} }}]]
    set previous -1
    set rising 1
    foreach row $running {
        if {[lindex $row 2] < $previous} { set rising 0 }
        set previous [lindex $row 2]
    }
    set rising
} -result 1

test plots-negative-density {a zero or negative density fails} -body {
    plots::running_rms {{100 1e-8} {200 0}}
} -returnCodes error -match glob -result {noise density needs positive*}

test plots-figures {figures of one bench, with and without a temperature} -body {
    set text "response tt: f3db_khz=44.545, atten_300k_db=65.324\nnoise_density tt: vn_in_uv=34.357\n"
    append text "response tt_low temp=-40.0: f3db_khz=58.46, atten_300k_db=52.138\n"
    set figures [plots::read_figures $text response]
    list [lsort [dict keys $figures]] [dict get $figures "tt_low temp=-40.0" f3db_khz] [dict get $figures tt atten_300k_db]
} -result {{tt {tt_low temp=-40.0}} 58.46 65.324}

test plots-figures-voided {a voided run fails} -body {
    plots::read_figures "ook_wave slow_cold: ngspice: vector delay_us is not available; see run.log\n" ook_wave
} -returnCodes error -match glob -result {unparsed figure*}

test plots-schematic-cells {cells from schematics are listed} -body {
    plots::schematic_cells "x\nNot a sign-off. Schematic of sky130_fd_sc_hd__inv_1, bias, tracker, slicer; runs in build/x/spec\n"
} -result {sky130_fd_sc_hd__inv_1 bias tracker slicer}

test plots-schematic-missing {output without the schematic line fails} -body {
    plots::schematic_cells "response tt: f3db_khz=44.5\n"
} -returnCodes error -match glob -result {signoff sim did not say*}

# Smallest PNG: signature, a 1 x 1 grey header, one data chunk and the end
proc tiny_png {path} {
    set chunks ""
    foreach {type body} [list IHDR [binary format IIccccc 1 1 8 0 0 0 0] IDAT [zlib compress "\x00\x80"] IEND ""] {
        append chunks [binary format Iu [string length $body]] $type$body [binary format Iu [zlib crc32 $type$body]]
    }
    set file [open $path wb]
    puts -nonewline $file "\x89PNG\r\n\x1a\n$chunks"
    close $file
}

test plots-png-text {a text chunk goes in after the header with its CRC} -body {
    set path [makeFile {} tiny.png]
    tiny_png $path
    plots::png_text $path Comment "Generated by make plots"
    set file [open $path rb]
    set data [read $file]
    close $file
    binary scan [string range $data 33 40] Iua4 length type
    set body [string range $data 37 [expr {40 + $length}]]
    binary scan [string range $data [expr {41 + $length}] [expr {44 + $length}]] Iu crc
    list $type [expr {$crc == [zlib crc32 $body]}] [plots::png_texts $path]
} -result {tEXt 1 {Comment {Generated by make plots}}}

test plots-png-not {a file that is not a PNG fails} -body {
    plots::png_text [write_case not.png "GIF89a"] Comment text
} -returnCodes error -match glob -result {*is not a PNG}

cleanupTests
