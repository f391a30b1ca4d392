# Bench helper tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]

test bench-sim-figures {figures of one bench, with and without a temperature} -body {
    set text "response tt: f3db_khz=44.545, atten_300k_db=65.324\nnoise_density tt: vn_in_uv=34.357\n"
    append text "response tt_low temp=-40.0: f3db_khz=58.46, atten_300k_db=52.138\n"
    set figures [bench::sim_figures $text response]
    list [lsort [dict keys $figures]] [dict get $figures "tt_low temp=-40.0" f3db_khz] [dict get $figures tt atten_300k_db]
} -result {{tt {tt_low temp=-40.0}} 58.46 65.324}

test bench-sim-figures-voided {a voided run fails} -body {
    bench::sim_figures "ook_wave slow_cold: ngspice: vector delay_us is not available; see run.log\n" ook_wave
} -returnCodes error -match glob -result {unparsed figure*}

test bench-schematic-cells {cells from schematics are listed} -body {
    bench::schematic_cells "x\nNot a sign-off. Schematic of sky130_fd_sc_hd__inv_1, bias, tracker, slicer; runs in build/x/spec\n"
} -result {sky130_fd_sc_hd__inv_1 bias tracker slicer}

test bench-schematic-missing {output without the schematic line fails} -body {
    bench::schematic_cells "response tt: f3db_khz=44.5\n"
} -returnCodes error -match glob -result {signoff sim did not say*}

test bench-schematic-and {the last cell after "and" is its own} -body {
    bench::schematic_cells "Not a sign-off. Schematic of bias, tracker and slicer; runs in build/x/spec\n"
} -result {bias tracker slicer}

test bench-schematic-cut {a list that signoff sim cut short fails} -body {
    bench::schematic_cells "Not a sign-off. Schematic of bias, tracker, slicer, opamp and 1 more; runs in build/x/spec\n"
} -returnCodes error -match glob -result {signoff sim cut the list*}

test bench-rst-table {columns as wide as their widest cell, rules around the header} -body {
    bench::rst_table {Bench Runs} {{ook 123} {filter_ac 3}}
} -result "=========  ====\nBench      Runs\n=========  ====\nook        123\nfilter_ac  3\n=========  ===="

test bench-figure-trailing {a figure with text after its number fails} -body {
    bench::figure "f3db_hz = 4.45e+04 Hz\n" f3db_hz
} -returnCodes error -match glob -result {no figure f3db_hz*}

test bench-rst-heading {a title underlined to its own length} -body {
    bench::rst_heading "Misses"
} -result "Misses\n~~~~~~\n"

test bench-failures-none {no failures returns} -body {
    bench::exit_on_failures crossings {}
} -result {}

test bench-failures-exit {failures are listed and the script exits 1} -body {
    set script [file join $root build tests failures.tcl]
    file mkdir [file dirname $script]
    set file [open $script w]
    puts $file "source [list [file join $root benches bench_lib.tcl]]"
    puts $file "bench::exit_on_failures ripple {{no figures for tt_30k} {no delay_us for fast_hot_1k}}"
    puts $file "puts reached"
    close $file
    set code [catch {exec [info nameofexecutable] $script} output options]
    list $code [lindex [dict get $options -errorcode] end] [lrange [split $output \n] 0 end-1]
} -result {1 1 {{ripple: 2 runs failed or lack a figure} {  no figures for tt_30k} {  no delay_us for fast_hot_1k}}}

cleanupTests
