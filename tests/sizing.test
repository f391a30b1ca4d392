# Sizing tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing filter.tcl]
source [file join $root sizing sizing.tcl]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }

# the optimum at a 40 kHz ripple edge and 100 pF
set best [filter::optimum 40e3 100e-12]
set ideal [dict merge $best [dict create r1 [dict get $best r] r2 [dict get $best r] r3 [dict get $best r] \
    rf 25e3 rg 22.73e3 rsource 0.0 temp 27.0]]

test sizing-ripple-edge {0.5 dB down at the ripple edge} -body {
    set drop [expr {[filter::gain_db $ideal 1.0] - [filter::gain_db $ideal 40e3]}]
    near $drop 0.5 0.01
} -result 1

test sizing-3db {-3 dB at 1.1685 times the ripple edge} -body {
    near [expr {[filter::f3db $ideal]/40e3}] 1.1685 0.003
} -result 1

test sizing-ripple-shape {back to 0 dB at 0.866 of the edge and 0.5 dB down at half of it} -body {
    set dc [filter::gain_db $ideal 1.0]
    list [near [expr {[filter::gain_db $ideal [expr {40e3*cos($filter::pi/6)}]] - $dc}] 0.0 0.01] \
        [near [expr {[filter::gain_db $ideal 20e3] - $dc}] -0.5 0.01]
} -result {1 1}

test sizing-dc-gain {DC gain equals beta} -body {
    near [expr {10**([filter::gain_db $ideal 1.0]/20)}] [dict get $best beta] 1e-4
} -result 1

test sizing-optimum {known point: R 155.1 kohm, beta 2.107, w0 17.28 kHz} -body {
    list [near [dict get $best r] 155.1e3 0.2e3] [near [dict get $best beta] 2.107 0.002] \
        [near [expr {[dict get $best w0]/(2*$filter::pi)}] 17.28e3 0.05e3] \
        [near [expr {([dict get $best c1]+[dict get $best c2]+[dict get $best c3])*1e12}] 100.0 1e-6]
} -result {1 1 1 1}

test sizing-curve-point {a point off the optimum needs more resistance} -body {
    set s [filter::solve_at [expr {1.0/(2*$filter::pi*12e3)}] 40e3 100e-12]
    expr {[dict get $s rtot] > [dict get $best rtot] * 1.01}
} -result 1

test sizing-noise-scales {resistor noise grows as the square root of R} -body {
    set half [dict merge $ideal [dict create r1 [expr {[dict get $ideal r1]/4}] r2 [expr {[dict get $ideal r2]/4}] \
        r3 [expr {[dict get $ideal r3]/4}] c1 [expr {[dict get $ideal c1]*4}] c2 [expr {[dict get $ideal c2]*4}] \
        c3 [expr {[dict get $ideal c3]*4}]]]
    set ladder [dict get [filter::noise_rms $ideal] ladder]
    set quarter [dict get [filter::noise_rms $half] ladder]
    near [expr {$ladder/$quarter}] 2.0 0.01
} -result 1

test sizing-noise-source {the source resistor is left out of the noise} -body {
    set with [dict get [filter::noise_rms [dict replace $ideal rsource 0.0]] r1]
    set without [dict get [filter::noise_rms [dict replace $ideal rsource [expr {[dict get $ideal r1]/2}]]] r1]
    near [expr {$with/$without}] [expr {sqrt(2.0)}] 0.001
} -result 1

test sizing-noise-band {white ladder noise at low frequency: 4kT R1 referred to the input} -body {
    set psd [dict get [filter::noise_psd $ideal 100.0] r1]
    set expected [expr {4*1.380649e-23*300.15*[dict get $ideal r1]}]
    near [expr {$psd/$expected}] 1.0 0.01
} -result 1

test sizing-c3-exact {C2 exact in whole units, C1 within half a unit, C3 exact with its part device} -body {
    set caps [sizing::capacitor_units 59.38e-12 24.20e-12 16.41e-12 1.32e-12 0.0 0.0 0.1e-12 20.0]
    set unit [dict get $caps cunit]
    set c3 [expr {[dict get $caps n3]*$unit + [sizing::mim_unit [dict get $caps part_side] 0]}]
    list [dict get $caps n1] [dict get $caps n2] [dict get $caps n3] [near [expr {$c3*1e12}] 14.99 0.001] \
        [near [expr {[dict get $caps n2]*$unit*1e12}] 24.20 0.001] \
        [expr {abs([dict get $caps n1]*$unit - 59.38e-12) <= $unit/2}]
} -result {74 30 18 1 1 1}

test sizing-wiring {wiring on N1 and N2 comes off C1's and C2's MIM, not off C3's} -body {
    set unit [sizing::mim_unit 20.0]
    set bare [sizing::capacitor_units [expr {40*$unit}] [expr {20*$unit}] [expr {10*$unit}] 0.0 0.0 0.0 0.0 20.0]
    set wired [sizing::capacitor_units [expr {40*$unit}] [expr {20*$unit}] [expr {10*$unit}] 0.0 \
        [expr {2*$unit}] [expr {1*$unit}] 0.0 20.0]
    list [dict get $bare n1] [dict get $bare n2] [dict get $wired n1] [dict get $wired n2] [dict get $wired n3] \
        [near [dict get $wired side] 20.0 1e-6]
} -result {40 20 38 19 10 1}

test sizing-trim-c3 {the trimmed C3 puts the network 0.5 dB down at the edge, and a beta error moves it} -body {
    set p [dict merge $ideal [dict create rsource 0.0]]
    set exact [sizing::trim_c3 $p 40e3 0.5]
    set low [sizing::trim_c3 [dict replace $p beta 2.1] 40e3 0.5]
    list [near [expr {$exact/[dict get $best c3]}] 1.0 1e-4] [expr {$low < $exact}]
} -result {1 1}

test sizing-gain-network {the longest top string within 0.5% of beta and 15 mV of the rest level} -body {
    lassign [sizing::gain_network 2.10731 5000 13e3] nt nb nf pf rg rf rg_noise level current rz
    list $nt $nb $nf $pf [near $level 0.9 0.015] [near [expr {1.0 + $rf/$rg}] 2.10731 0.0106] \
        [near $current [expr {0.9/($nt*5000)}] 1e-12] [near $rg [expr {$nt*5000.0*($nb*5000 + $rz)/($nt*5000 + $nb*5000 + $rz)}] 1e-6]
} -result {15 5 14 3 1 1 1 1}

test sizing-gain-network-none {a beta no network reaches fails} -body {
    sizing::gain_network 2.10731 5000 1e3
} -returnCodes error -match glob -result {no gain network within 0.5% of beta*}

test sizing-diode {the diode's level rises by its slope an e-fold of current, and its resistance is the slope over the current} -body {
    lassign [sizing::diode [expr {$::sizing::diode_i*exp(1.0)}]] v r
    list [near $v [expr {$::sizing::diode_v + $::sizing::diode_slope}] 1e-12] \
        [near $r [expr {$::sizing::diode_slope/($::sizing::diode_i*exp(1.0))}] 1e-9]
} -result {1 1}

test sizing-rg-noise {the strings' noise resistance: RG itself with no diode, 5.56 kohm with an equal one} -body {
    list [near [filter::rg_noise 40e3 60e3 0.0] 24e3 1e-6] [near [filter::rg_noise 10e3 10e3 10e3] 5555.56 0.01]
} -result {1 1}

test sizing-gain-noise {a noiseless part of RG lowers the gain network's noise, and none leaves RG||RF} -body {
    set p [dict merge $ideal [dict create rf 25e3 rg 22.73e3]]
    set plain [dict get [filter::noise_psd $p 1e3] gain]
    set same [dict get [filter::noise_psd [dict merge $p [dict create rg_noise 22.73e3]] 1e3] gain]
    set quiet [dict get [filter::noise_psd [dict merge $p [dict create rg_noise 0.0]] 1e3] gain]
    set expected [expr {25e3*22.73e3*22.73e3/(25e3 + 22.73e3)**2/(25e3*22.73e3/(25e3 + 22.73e3))}]
    list [near $same $plain 1e-30] [near [expr {$quiet/$plain}] $expected 1e-6]
} -result {1 1}

test sizing-c3-no-part {a remainder under a 4 um part leaves no part device} -body {
    set unit [sizing::mim_unit 20.0]
    set caps [sizing::capacitor_units [expr {10*$unit}] [expr {10*$unit}] [expr {5*$unit + 1.0e-12 + 0.01e-12}] 1.0e-12 0.0 0.0 0.0 20.0]
    list [dict get $caps n3] [dict get $caps part_side]
} -result {5 0.0}

test sizing-c3-too-small {a C3 smaller than its input capacitance fails} -body {
    sizing::capacitor_units 59e-12 24e-12 1.0e-12 1.32e-12 0.0 0.0 0.1e-12 20.0
} -returnCodes error -match glob -result {C3 of * leaves less than one MIM unit}

test sizing-missing-option {a missing option fails with its name} -body {
    sizing::noise {-r1 1e5}
} -returnCodes error -match glob -result {missing option -r2*}

test sizing-garbled-option {a garbled number fails} -body {
    sizing::solve {-edge forty}
} -returnCodes error -match glob -result {option -edge needs a number*}

test sizing-unknown-option {an unknown option fails} -body {
    sizing::solve {-ripple 0.5}
} -returnCodes error -match glob -result {unknown option -ripple*}

test sizing-command-fails {the command exits 1 on a bad call} -body {
    catch {exec tclsh [file join $root sizing sizing.tcl] bogus} message
    string match "*unknown command*" $message
} -result 1

# Units of res_high_po_1p41 between two nets of a written network, through unnamed joints only
proc segment_units {netlist from to} {
    set file [open $netlist]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    set links {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase *res_high_po_1p41 [lindex $words 4]]} {
            lassign $words - a b
            dict lappend links $a $b
            dict lappend links $b $a
        }
    }
    set queue [list $from 0]
    set seen [list $from]
    while {[llength $queue]} {
        set queue [lassign $queue net count]
        if {$net eq $to} { return $count }
        if {$net ne $from && ![string match net* $net]} { continue }
        if {![dict exists $links $net]} { continue }
        foreach next [dict get $links $net] {
            if {$next in $seen} { continue }
            lappend seen $next
            lappend queue $next [expr {$count + 1}]
        }
    }
    error "no resistor path from $from to $to in $netlist"
}

test sizing-trim-segments {the written network has segments of 1, 2, 4 and 8 units at the trimmed ends} -body {
    set netlist [file join $root build netlist filter_network.spice]
    set result {}
    foreach resistor {1 2 3} end {N1 N1 N2} far {IN N2 PLUS} {
        set nets [list $end r${resistor}_t0 r${resistor}_t1 r${resistor}_t2 r${resistor}_t3 $far]
        set counts {}
        foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] { lappend counts [segment_units $netlist $a $b] }
        lappend result $counts
    }
    return $result
} -result {{1 2 4 8 12} {1 2 4 8 16} {1 2 4 8 16}}

test sizing-gain-segments {the written gain network: 15 units from VDD, 5 to the diode, three RF strings of 14} -body {
    set netlist [file join $root build netlist filter_network.spice]
    set text [string map [list "\n+" " "] [read [set file [open $netlist]]]]
    close $file
    set diode [regexp -line -inline {^XMFOOT (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 } $text]
    set strings {}
    set rf 0
    foreach line [split $text \n] {
        if {[regexp {^XRF(\d+)_1 } $line -> string]} { set rf [expr {max($rf, $string)}] }
    }
    list [segment_units $netlist VDD MINUS] [segment_units $netlist MINUS FOOT] [segment_units $netlist OUT MINUS] \
        $rf [lrange $diode 1 end]
} -result {15 5 14 3 {FOOT FOOT VSS VSS}}

test sizing-trim-segments-missing {a net the network lacks fails} -body {
    segment_units [file join $root tests cases filter_network_caps.spice] N1 r1_t0
} -returnCodes error -match glob -result {no resistor path*}

cleanupTests
