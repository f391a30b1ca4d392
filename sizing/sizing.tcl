#!/usr/bin/env tclsh
# Filter sizing command

source [file join [file dirname [file normalize [info script]]] filter.tcl]

namespace eval sizing {
    # res_high_po at tt: head 345.8 ohm.um, body 325 ohm/sq, 1.41 um wide, tnom 30 C
    variable res_width 1.41
    variable res_head 345.8
    variable res_sheet 325.0
    variable res_tc1 0.514e-3
    variable res_tc2 0.122e-5
    # cap_mim_m3_1: 2 fF/um2 over the drawn size grown by 0.15 um
    variable mim_area 2e-15
    variable mim_grow 0.15
    # R*C trim: bit b shorts trim_lsb*2^b units of R1', R2 and R3
    variable trim_bits 4
    variable trim_lsb 1
    # trim switch, from the on-resistance sweep at ss, -40 C, 1.62 V, 0.90 to 1.00 V
    variable switch_wn 20
    variable switch_nfn 2
    variable switch_wp 64
    variable switch_nfp 4
    # gain network diode, nfet_01v8 of 300/20 um in 15 fingers: 0.580 V at 10 uA and 53.5 mV more
    # an e-fold of current, so its incremental resistance is 53.5 mV over the current (DC sweep of
    # the diode alone from 8 to 14 uA, tt, 27 C); fingers of 20 um keep the diffusion within
    # 15 um of the guard ring
    variable diode_w 300
    variable diode_l 20
    variable diode_nf 15
    variable diode_v 0.580
    variable diode_i 10e-6
    variable diode_slope 0.0535
    # MINUS and FILT rest at the input's level, at the nominal supply
    variable rest_level 0.9
    variable supply 1.8
}

proc sizing::usage {} {
    return "usage: sizing.tcl solve ?-edge HZ? ?-ctot F? ?-cin F? ?-trim_edge HZ? ?-wire_n1 F? ?-wire_n2 F? ?-wire_plus F? ?-wire_n2_vss F? ?-wire_n1_n2 F? ?-wire_n1_plus F? ?-wire_n2_plus F? ?-trim_n2 F? ?-rsource OHM? ?-unit_side UM? ?-rg_max OHM? ?-out DIR?
       sizing.tcl noise -r1 OHM -r2 OHM -r3 OHM -c1 F -c2 F -c3 F -beta X -rf OHM -rg OHM ?-rsource OHM? -temp C"
}

# Parse -name value pairs against a dict of defaults; "required" marks a value that must be given
proc sizing::options {arguments defaults} {
    if {[llength $arguments] % 2} { error "odd number of option words\n[usage]" }
    set result $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            error "unknown option $name\n[usage]"
        }
        if {![string is double -strict $value]} {
            if {$key ne "out"} { error "option $name needs a number, not '$value'" }
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "required"} { error "missing option -$key\n[usage]" }
    }
    return $result
}

# Unit resistor length (um) for a value at 27 C
proc sizing::unit_length {ohms} {
    variable res_width
    variable res_head
    variable res_sheet
    variable res_tc1
    variable res_tc2
    set weff [expr {$res_width - 0.001}]
    set head [expr {$res_head/($weff + 0.1558)}]
    set dt -3.0
    set tempco [expr {1.0 + $res_tc1*$dt + $res_tc2*$dt*$dt}]
    expr {($ohms - $head)*$weff/($res_sheet*$tempco) - 0.247}
}

proc sizing::mim_unit {side {empty 1}} {
    variable mim_area
    variable mim_grow
    if {$side == 0 && !$empty} { return 0.0 }
    expr {$mim_area*($side + $mim_grow)**2}
}

# MIM units: their side makes C2 exact, because the response is most sensitive to it, and C1
# takes the rounding. C3's MIM is the given C3 less the op-amp input and the wire, as whole
# units and one smaller part device.
proc sizing::capacitor_units {c1 c2 c3 cin wire1 wire2 wire3 unit_side} {
    variable mim_area
    variable mim_grow
    set c1_mim [expr {$c1 - $wire1}]
    set c2_mim [expr {$c2 - $wire2}]
    set first [mim_unit $unit_side]
    set n2 [expr {int(round($c2_mim/$first))}]
    set side [expr {sqrt($c2_mim/($n2*$mim_area)) - $mim_grow}]
    set cunit [mim_unit $side]
    set n1 [expr {int(round($c1_mim/$cunit))}]
    set c3_mim [expr {$c3 - $cin - $wire3}]
    if {$c3_mim < $cunit} { error "C3 of [format %.3g $c3] F leaves less than one MIM unit" }
    set n3 [expr {int(floor($c3_mim/$cunit + 1e-9))}]
    set rest [expr {$c3_mim - $n3*$cunit}]
    set part_side [expr {sqrt($rest/$mim_area) - $mim_grow}]
    # a part under 4 um a side is below the unit's own spread
    if {$part_side < 4.0} { set part_side 0.0 }
    dict create n1 $n1 n2 $n2 n3 $n3 side $side cunit $cunit part_side $part_side
}

# C3 that puts the realised network, with its whole units, its beta and its wiring, exactly
# the ripple down at the ripple edge; the response is most sensitive to C2 and C3
proc sizing::trim_c3 {p edge ripple_db} {
    set low [expr {0.8*[dict get $p c3]}]
    set high [expr {1.2*[dict get $p c3]}]
    foreach c3 [list $low $high] sign {1 -1} {
        set q [dict replace $p c3 $c3]
        set drop [expr {[filter::gain_db $q $edge] - [filter::gain_db $q 1.0] + $ripple_db}]
        if {$drop*$sign < 0} { error "no C3 within 20% gives $ripple_db dB at the edge" }
    }
    for {set k 0} {$k < 60} {incr k} {
        set c3 [expr {0.5*($low + $high)}]
        set q [dict replace $p c3 $c3]
        if {[filter::gain_db $q $edge] - [filter::gain_db $q 1.0] + $ripple_db > 0} {
            set low $c3
        } else {
            set high $c3
        }
    }
    expr {0.5*($low + $high)}
}

# Unit resistor that makes the source an exact number of units
proc sizing::resistor_units {r rsource} {
    set best {}
    for {set k 1} {$k <= 8} {incr k} {
        set unit [expr {double($rsource)/$k}]
        set n [expr {$r/$unit}]
        set miss [expr {abs($n - round($n))}]
        if {$best eq {} || $miss < [lindex $best 0]} {
            set best [list $miss $unit [expr {int(round($n))}] $k]
        }
    }
    lrange $best 1 end
}

# Diode level and incremental resistance at a current
proc sizing::diode {current} {
    variable diode_v
    variable diode_i
    variable diode_slope
    list [expr {$diode_v + $diode_slope*log($current/$diode_i)}] [expr {$diode_slope/$current}]
}

# Gain network from units: RG as a top string from VDD to MINUS and a bottom string from MINUS to
# the diode, RF as pf strings of nf units.
#
# The top string carries (VDD - 0.9 V)/R_top into the diode, and the bottom string sets the
# network's open-circuit level at MINUS, which must sit within 15 mV of the rest level so that no
# current flows in RF at rest. RG is R_top beside R_bot and the diode's own resistance. Within 0.5%
# of beta the longest top string wins, because it sets the network's supply current.
proc sizing::gain_network {beta unit rg_max} {
    variable rest_level
    variable supply
    set best {}
    for {set nt 2} {$nt <= 40} {incr nt} {
        set rt [expr {$nt*$unit}]
        set current [expr {($supply - $rest_level)/$rt}]
        lassign [diode $current] vz rz
        for {set nb 1} {$nb <= 20} {incr nb} {
            set rb [expr {$nb*$unit}]
            set level [expr {($supply*$rb + $vz*$rt)/($rt + $rb)}]
            if {abs($level - $rest_level) > 0.015} { continue }
            set rg [expr {$rt*($rb + $rz)/($rt + $rb + $rz)}]
            for {set pf 1} {$pf <= 3} {incr pf} {
                for {set nf 1} {$nf <= 40} {incr nf} {
                    set rf [expr {$nf*$unit/$pf}]
                    if {$rg*$rf/($rg+$rf) > $rg_max} { continue }
                    set miss [expr {abs(1.0 + $rf/$rg - $beta)/$beta}]
                    if {$miss > 0.005} { continue }
                    if {$best eq {} || $nt > [lindex $best 0]
                        || ($nt == [lindex $best 0] && $miss < [lindex $best end])} {
                        set best [list $nt $nb $nf $pf $rg $rf [filter::rg_noise $rt $rb $rz] $level $current $rz $miss]
                    }
                }
            }
        }
    }
    if {$best eq {}} { error "no gain network within 0.5% of beta $beta and 15 mV of $rest_level V" }
    lrange $best 0 end-1
}

proc sizing::solve {arguments} {
    # Wiring of the drawn network with its ladder rows grouped by node, from its extraction
    # (signoff extract signoff/filter.toml filter_network): N1 and PLUS to VSS and N2 to OUT as
    # part of the capacitors, N2 to VSS and the couplings between N1, N2 and PLUS as they are.
    # The realised network is trimmed to its ripple a kHz under the design edge, which keeps the
    # fast-passive cold crossing within 60 kHz.
    # cin: INP in the closed loop at tt with the op-amp extracted (1.50 pF; 1.33 on its schematic).
    # trim_n2: R3's switches and their dummies at its N2 end, the same at every code, taken as N2
    # to VSS so that C3's correction holds it: 1.34 pF of devices (AC at tt, 0.9 V, four switches
    # with their dummies), 0.27 pF of the segment nets' wiring from the same extraction, and
    # 0.06 pF more that the extracted diffusion of the switches adds (the tt edge read 0.5% low
    # with 1.61 pF).
    set o [options $arguments [dict create edge 40e3 trim_edge 39e3 ctot 100e-12 cin 1.50e-12 \
        wire_n1 0.929e-12 wire_n2 0.438e-12 wire_plus 0.313e-12 wire_n2_vss 0.242e-12 \
        wire_n1_n2 0.046e-12 wire_n1_plus 0.076e-12 wire_n2_plus 0.070e-12 trim_n2 1.67e-12 \
        rsource 20e3 unit_side 20.0 rg_max 13e3 out sizing]]
    dict with o {}

    puts "sizing: sweeping w0 for the least R_TOT, ripple edge [expr {$edge/1e3}] kHz, C_TOT [expr {$ctot*1e12}] pF"
    set rows [filter::sweep $edge $ctot]
    set best [filter::optimum $edge $ctot]

    # R_TOT against w0
    set file [open [file join $out rtot_curve.csv] w]
    puts $file "# Generated by sizing/sizing.tcl solve; do not edit"
    puts $file "w0_khz,r_kohm,rtot_kohm,c1_pf,c2_pf,c3_pf,beta"
    foreach s [concat $rows [list $best]] {
        puts $file [format "%.4f,%.3f,%.3f,%.3f,%.3f,%.3f,%.5f" \
            [expr {[dict get $s w0]/(2*$filter::pi)/1e3}] [expr {[dict get $s r]/1e3}] \
            [expr {[dict get $s rtot]/1e3}] [expr {[dict get $s c1]*1e12}] \
            [expr {[dict get $s c2]*1e12}] [expr {[dict get $s c3]*1e12}] [dict get $s beta]]
    }
    close $file

    # realise with units
    lassign [resistor_units [dict get $best r] $rsource] runit nr nsource
    lassign [gain_network [dict get $best beta] $runit $rg_max] nt nb nf pf rg rf rg_noise level current rz
    set caps [capacitor_units [dict get $best c1] [dict get $best c2] [dict get $best c3] $cin \
        $wire_n1 $wire_n2 $wire_plus $unit_side]
    dict with caps {}
    set r [expr {$nr*$runit}]

    # check the trim's range and step against R
    set range_units [expr {$::sizing::trim_lsb*((1 << $::sizing::trim_bits) - 1)}]
    if {$range_units > $nr - $nsource} { error "trim range of $range_units units is longer than R1'" }
    if {$range_units < 0.28*$nr || $::sizing::trim_lsb > 0.04*$nr} {
        error "trim of $::sizing::trim_bits bits of $::sizing::trim_lsb unit(s) misses 28% range or 4% step of $nr units"
    }
    set real [dict create r1 $r r2 $r r3 $r c1 [expr {$n1*$cunit + $wire_n1}] c2 [expr {$n2*$cunit + $wire_n2}] \
        c3 [dict get $best c3] beta [expr {1.0 + $rf/$rg}] rf $rf rg $rg rg_noise $rg_noise rsource $rsource temp 27.0 \
        c20 [expr {$wire_n2_vss + $trim_n2}] c12 $wire_n1_n2 c13 $wire_n1_plus c23 $wire_n2_plus]

    # C3 takes up the rounding of the other parts
    set c3 [trim_c3 $real $trim_edge 0.5]
    set caps [capacitor_units [dict get $best c1] [dict get $best c2] $c3 $cin $wire_n1 $wire_n2 $wire_plus $unit_side]
    dict with caps {}
    dict set real c3 [expr {$n3*$cunit + [mim_unit $part_side 0] + $cin + $wire_plus}]
    set f3 [filter::f3db $real]
    set edge_db [expr {[filter::gain_db $real $edge] - [filter::gain_db $real 1.0]}]
    set stop_db [expr {[filter::gain_db $real 1.0] - [filter::gain_db $real 300e3]}]
    set noise [filter::noise_rms $real]

    # values for the schematic
    set file [open [file join $out filter_values.tcl] w]
    puts $file "# Generated by sizing/sizing.tcl solve; do not edit"
    foreach {key value} [list \
        w0_hz [expr {[dict get $best w0]/(2*$filter::pi)}] r_ideal [dict get $best r] \
        c1_ideal [dict get $best c1] c2_ideal [dict get $best c2] c3_ideal [dict get $best c3] \
        beta_ideal [dict get $best beta] cin $cin wire_n1 $wire_n1 wire_n2 $wire_n2 wire_plus $wire_plus \
        wire_n2_vss $wire_n2_vss wire_n1_n2 $wire_n1_n2 wire_n1_plus $wire_n1_plus wire_n2_plus $wire_n2_plus \
        trim_n2 $trim_n2 trim_bits $::sizing::trim_bits trim_lsb $::sizing::trim_lsb \
        switch_wn $::sizing::switch_wn switch_nfn $::sizing::switch_nfn \
        switch_wp $::sizing::switch_wp switch_nfp $::sizing::switch_nfp \
        res_width $::sizing::res_width res_unit $runit res_unit_length [unit_length $runit] \
        units_r $nr units_source $nsource units_rg_top $nt units_rg_bottom $nb units_rf $nf strings_rf $pf \
        diode_w $::sizing::diode_w diode_l $::sizing::diode_l diode_nf $::sizing::diode_nf \
        diode_r $rz gain_level $level gain_current $current rg_noise $rg_noise rest_level $::sizing::rest_level \
        mim_side $side units_c1 $n1 units_c2 $n2 units_c3 $n3 c3_part_side $part_side \
        r [dict get $real r1] c1 [dict get $real c1] c2 [dict get $real c2] c3 [dict get $real c3] \
        beta [dict get $real beta] rf $rf rg $rg f3db_hz $f3 noise_ladder_v [dict get $noise ladder] \
        noise_total_v [dict get $noise total]] {
        puts $file [format "set values(%s) %.6g" $key $value]
    }
    close $file

    puts [format "sizing: w0 = %.3f kHz, R = %.2f kohm, R_TOT = %.2f kohm, beta = %.4f" \
        [expr {[dict get $best w0]/(2*$filter::pi)/1e3}] [expr {[dict get $best r]/1e3}] \
        [expr {[dict get $best rtot]/1e3}] [dict get $best beta]]
    puts [format "sizing: ideal C1/C2/C3 = %.2f/%.2f/%.2f pF" [expr {[dict get $best c1]*1e12}] \
        [expr {[dict get $best c2]*1e12}] [expr {[dict get $best c3]*1e12}]]
    puts [format "sizing: units of %.0f ohm: R %d (source %d), RG %d to VDD and %d to the diode, RF %d in %d string(s); MIM units %d/%d/%d of %.2f um, C3 part %.2f um" \
        $runit $nr $nsource $nt $nb $nf $pf $n1 $n2 $n3 $side $part_side]
    puts [format "sizing: gain network %.2f uA into the diode (%.2f kohm), level %.3f V, RG %.2f kohm" \
        [expr {$current*1e6}] [expr {$rz/1e3}] $level [expr {$rg/1e3}]]
    puts [format "sizing: trim of %d bits, step %.2f%% of R, range %.1f%%" $::sizing::trim_bits \
        [expr {100.0*$::sizing::trim_lsb/$nr}] [expr {100.0*$range_units/$nr}]]
    puts [format "sizing: realised f3db = %.2f kHz, gain at edge %.3f dB, at 38 kHz %.3f dB, 300 kHz %.2f dB down" \
        [expr {$f3/1e3}] $edge_db [expr {[filter::gain_db $real 38e3] - [filter::gain_db $real 1.0]}] $stop_db]
    puts [format "sizing: resistor noise at 27 C: ladder %.2f uV, gain network %.2f uV, total %.2f uV" \
        [expr {[dict get $noise ladder]*1e6}] [expr {[dict get $noise gain]*1e6}] [expr {[dict get $noise total]*1e6}]]
}

proc sizing::noise {arguments} {
    set o [options $arguments [dict create r1 required r2 required r3 required c1 required \
        c2 required c3 required beta required rf required rg required rsource 20e3 temp required]]
    set result [filter::noise_rms $o]
    foreach name {r1 r2 r3 ladder gain total} {
        puts [format "vn_%s_uv = %.4f" $name [expr {[dict get $result $name]*1e6}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set command [lindex $::argv 0]
    if {[catch {
        switch -- $command {
            solve { sizing::solve [lrange $::argv 1 end] }
            noise { sizing::noise [lrange $::argv 1 end] }
            default { error "unknown command '$command'\n[sizing::usage]" }
        }
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
