#!/usr/bin/env tclsh
# Resistor noise of the sizing against ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing filter.tcl]
source [file join $root benches bench_lib.tcl]
source [file join $root benches noise_lib.tcl]

namespace eval bench {}

# Capacitors of one subcircuit in a netlist: name -> {w l mf} for MIMs, name -> farads for plain ones
proc bench::capacitors {path cell} {
    set file [open $path]
    set lines [split [string map {"\n+" " "} [read $file]] \n]
    close $file
    set inside 0
    set result [dict create]
    foreach line $lines {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $words 1]] eq $cell}]; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        if {[string match -nocase *cap_mim_m3_1 [lindex $words 3]]} {
            set params [dict create mf 1]
            foreach word [lrange $words 4 end] {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            }
            dict set result $first [list [dict get $params w] [dict get $params l] [dict get $params mf]]
        } elseif {[string match c* $first]} {
            dict set result $first [spice_number [lindex $words 3]]
        }
    }
    if {![dict size $result]} { error "no capacitors of $cell in $path" }
    return $result
}

# Size of the unit MIM: the most common W and L, since a drawn network lists every unit and its dummies
proc bench::unit_size {caps} {
    set counts [dict create]
    dict for {name value} $caps {
        if {[llength $value] == 3} { dict incr counts [lrange $value 0 1] [lindex $value 2] }
    }
    if {![dict size $counts]} { error "no MIM capacitor in the network" }
    return [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
}

proc bench::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    expr {$value*[dict get $scale [string tolower $suffix]]}
}

# RG at MINUS from the network's own resistance there, RF known: RG and the diode's share of it
proc bench::gain_resistance {minus_ohm rt rb rf} {
    set rg [expr {1.0/(1.0/$minus_ohm - 1.0/$rf)}]
    if {$rg <= 0 || $rg >= $rt} { error [format "gain network reads %.0f ohm at MINUS, outside its strings" $minus_ohm] }
    set rz [expr {1.0/(1.0/$rg - 1.0/$rt) - $rb}]
    if {$rz < 0} { error [format "RG reads %.0f ohm, under its strings alone" $rg] }
    list $rg $rz
}

# Resistors alone: the listing names each device by its kind first
proc bench::resistors {devices} {
    dict filter $devices key r.*
}

proc bench::run {} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    source [file join $root sizing filter_values.tcl]
    set dir $env(SIGNOFF_DIR)
    set head "* %s\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

    # unit resistor, unit capacitor and the gain network at this corner
    set caps [capacitors $env(SIGNOFF_NETLIST) filter_network]
    lassign [unit_size $caps] width length
    set deck [file join $dir measure.sp]
    set file [open $deck w]
    puts $file [format $head "sizing: units at the corner"]
    puts $file "vdd vdd 0 $env(SIGNOFF_VDD)"
    puts $file "xladder in 0 plus 0 vdd 0 0 0 0 0 filter_network"
    puts $file "iladder 0 in dc 1u"
    puts $file "vplus plus 0 0"
    puts $file "xgain 0 0 0 minus 0 0 0 0 0 0 filter_network"
    puts $file "igain 0 minus dc 1u"
    puts $file "vfoot xgain.foot 0 0"
    puts $file "xnet 0 out_rest 0 minus_rest vdd 0 0 0 0 0 filter_network"
    puts $file "vout out_rest 0 $values(rest_level)"
    puts $file "vlevel minus_rest 0 $values(rest_level)"
    puts $file "xunit c 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=1"
    puts $file "vunit c 0 dc 0 ac 1"
    puts $file ".control\nset num_threads=1\nop\nlet ladder_ohm = v(in)/1u\nlet gain_ohm = v(minus)/1u\nprint ladder_ohm gain_ohm"
    puts $file "let level_a = i(vlevel)\nset level_a = \"\$&level_a\"\nalter vlevel dc = [expr {$values(rest_level) + 0.005}]\nop"
    puts $file "let minus_ohm = 0.005/(\$level_a - i(vlevel))\nprint minus_ohm"
    puts $file "ac lin 1 40e3 40e3\nlet unit_f = imag(i(vunit))/(2*pi*40e3)\nlet unit_f = abs(unit_f)\nprint unit_f\n.endc\n.end"
    close $file
    set text [ngspice $deck [file join $dir measure.log]]
    set ladder_units [expr {2*$values(units_r) + $values(units_r) - $values(units_source)}]
    set unit [expr {[figure $text ladder_ohm]/$ladder_units}]
    set unit_f [figure $text unit_f]
    set rt [expr {$values(units_rg_top)*$unit}]
    set rb [expr {$values(units_rg_bottom)*$unit}]
    set rf [expr {$values(units_rf)*$unit/$values(strings_rf)}]
    set gain_ohm [figure $text gain_ohm]
    set expected [expr {1.0/(1.0/$rt + 1.0/$rb + 1.0/$rf)}]
    if {abs($gain_ohm/$expected - 1.0) > 0.02} {
        error [format "gain network reads %.0f ohm with its diode shorted, units give %.0f ohm" $gain_ohm $expected]
    }
    lassign [gain_resistance [figure $text minus_ohm] $rt $rb $rf] rg rz

    # resistor noise in ngspice, the filter with its op-amp
    set deck [file join $dir noise.sp]
    set file [open $deck w]
    puts $file [format $head "sizing: resistor noise"]
    puts $file "vdd vdd 0 $env(SIGNOFF_VDD)\nvsrc src 0 dc 0.9 ac 1\nrsrc src in 20k noisy=0"
    puts $file "xbias vdd 0 ib_opamp ib_tracker ib_slicer bias"
    puts $file "xamp vdd 0 plus minus out ib_opamp opamp"
    puts $file "xnet in out plus minus vdd 0 0 0 0 0 filter_network"
    puts $file ".control\nset num_threads=1\nnoise v(out) vsrc dec 40 100 38e3 1\nsetplot noise2\nprint inoise_total"
    puts $file "print all > [file join $dir noise_devices.txt]\n.endc\n.end"
    close $file
    ngspice $deck [file join $dir noise.log]
    set listing [noise::read [file join $dir noise_devices.txt]]
    set devices [noise::devices $listing]
    noise::check $listing $devices
    set simulated [dict get [noise::group [resistors $devices] {xnet resistors}] resistors]

    # prediction from the same parts, with the drawn network's wiring and the trim's fixed
    # capacitance from the sizing; C3's part device scales with the unit by its area
    set part [expr {$values(c3_part_side) > 0 ? (($values(c3_part_side) + 0.15)/($values(mim_side) + 0.15))**2 : 0.0}]
    set n_source $values(units_source)
    set p [dict create \
        r1 [expr {($values(units_r) - $n_source)*$unit + 20e3}] \
        r2 [expr {$values(units_r)*$unit}] r3 [expr {$values(units_r)*$unit}] \
        c1 [expr {$values(units_c1)*$unit_f + $values(wire_n1)}] \
        c2 [expr {$values(units_c2)*$unit_f + $values(wire_n2)}] \
        c3 [expr {($values(units_c3) + $part)*$unit_f + $values(wire_plus) + $values(cin)}] \
        beta [expr {1.0 + $rf/$rg}] rf $rf rg $rg rg_noise [filter::rg_noise $rt $rb $rz] rsource 20e3 temp $env(SIGNOFF_TEMP) \
        c20 [expr {$values(wire_n2_vss) + $values(trim_n2)}] c12 $values(wire_n1_n2) \
        c13 $values(wire_n1_plus) c23 $values(wire_n2_plus)]
    set predicted [dict get [filter::noise_rms $p] total]

    puts [format "unit_r_ohm = %.1f" $unit]
    puts [format "unit_c_ff = %.2f" [expr {$unit_f*1e15}]]
    puts [format "vn_resistors_ngspice_uv = %.3f" [expr {$simulated*1e6}]]
    puts [format "vn_resistors_sizing_uv = %.3f" [expr {$predicted*1e6}]]
    puts [format "noise_error_pct = %.3f" [expr {100.0*abs($predicted/$simulated - 1.0)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch bench::run message]} {
        puts stderr "sizing_noise: $message"
        exit 1
    }
}
