# Sizing noise bench tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sizing_noise.tcl]
set cases [file join $root tests cases]

test sizing-noise-capacitors {MIM sizes and wire loads of the named cell only} -body {
    set caps [bench::capacitors [file join $cases filter_network_caps.spice] filter_network]
    list [dict get $caps xc1] [dict get $caps xc2] [dict get $caps cw_n1] [dict get $caps cw_plus]
} -result {{19.98 19.98 73} {19.98 21 30} 5e-14 1e-13}

test sizing-noise-unit-size {the most common MIM size wins, in either order} -body {
    set drawn {x0 {19.99 19.99 1} x1 {13.71 13.71 1} x2 {19.99 19.99 1} c0 1e-15}
    set schematic {xc3p {13.71 13.71 1} xc1 {19.99 19.99 73} cw_n1 5e-14}
    list [bench::unit_size $drawn] [bench::unit_size $schematic]
} -result {{19.99 19.99} {19.99 19.99}}

test sizing-noise-no-mim {a network without a MIM fails} -body {
    bench::unit_size {c0 1e-15}
} -returnCodes error -result {no MIM capacitor in the network}

test sizing-noise-numbers {SPICE suffixes} -body {
    list [bench::spice_number 50f] [bench::spice_number 2.5k] [bench::spice_number 3meg] [bench::spice_number 1e-3]
} -result {5e-14 2500.0 3000000.0 0.001}

test sizing-noise-garbled-number {a garbled value fails} -body {
    bench::spice_number 5x
} -returnCodes error -result {not a number: 5x}

test sizing-noise-no-cell {a netlist without the cell fails} -body {
    bench::capacitors [file join $cases filter_network_caps.spice] opamp
} -returnCodes error -match glob -result {no capacitors of opamp*}

test sizing-noise-no-env {the bench refuses to run outside sign-off} -body {
    set saved [array get env SIGNOFF_*]
    foreach {key value} $saved { unset env($key) }
    set code [catch bench::run message]
    foreach {key value} $saved { set env($key) $value }
    list $code [string match "*is not set" $message]
} -result {1 1}

test sizing-noise-gain-resistance {RG and its diode from the resistance at MINUS: 75k, 25k and 5k beside 25k} -body {
    set rg [expr {75e3*30e3/105e3}]
    set minus [expr {1.0/(1.0/$rg + 1.0/25e3)}]
    lassign [bench::gain_resistance $minus 75e3 25e3 25e3] rg_read rz
    list [expr {abs($rg_read/$rg - 1.0) < 1e-9}] [expr {abs($rz - 5e3) < 1e-3}]
} -result {1 1}

test sizing-noise-gain-outside {a resistance at MINUS above RF with the top string alone fails} -body {
    bench::gain_resistance 24e3 75e3 25e3 25e3
} -returnCodes error -match glob -result {gain network reads 24000 ohm at MINUS*}

test sizing-noise-gain-under {an RG under its strings alone fails} -body {
    set minus [expr {1.0/(1.0/15e3 + 1.0/25e3)}]
    bench::gain_resistance $minus 75e3 25e3 25e3
} -returnCodes error -match glob -result {RG reads 15000 ohm, under its strings alone}

test sizing-noise-resistors {only resistors count, whatever their order} -body {
    list [dict keys [bench::resistors {r.xnet.xr1 1.0 m.xnet.xmfoot 2.0 r.xnet.xr2 3.0}]] \
        [dict keys [bench::resistors {m.xnet.x4 2.0 r.xnet.x9 1.0}]]
} -result {{r.xnet.xr1 r.xnet.xr2} r.xnet.x9}

test sizing-noise-figure {a figure missing from a log fails} -body {
    bench::figure "unit_f = 8.1e-13\n" ladder_ohm
} -returnCodes error -result {no figure ladder_ohm in the ngspice log}

cleanupTests
