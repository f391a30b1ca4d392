#!/usr/bin/env tclsh
# Filter network schematic writer

set here [file dirname [file normalize [info script]]]
set values_file [file join $here filter_values.tcl]
set output [lindex $argv 0]
if {$output eq "" || [llength $argv] != 1} {
    puts stderr "usage: filter_network.tcl OUTPUT.sch"
    exit 1
}
if {![file readable $values_file]} {
    puts stderr "filter_network: $values_file is missing; run sizing.tcl solve first"
    exit 1
}
source $values_file
foreach key {units_r units_source units_rg_top units_rg_bottom units_rf strings_rf res_unit res_unit_length mim_side units_c1
        units_c2 units_c3 beta trim_bits trim_lsb switch_wn switch_nfn switch_wp switch_nfp diode_w diode_l diode_nf
        gain_level gain_current} {
    if {![info exists values($key)]} {
        puts stderr "filter_network: $values_file has no $key"
        exit 1
    }
}
if {![info exists values(c3_part_side)]} { set values(c3_part_side) 0 }

set lines {}
proc put {text} { lappend ::lines $text }
set labels 0
proc label {x y net {flip 0}} {
    incr ::labels
    put "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$::labels sel=true lab=$net}"
}
proc wire {x1 y1 x2 y2 {net ""}} {
    put "N $x1 $y1 $x2 $y2 {[expr {$net eq "" ? "" : "lab=$net"}]}"
}
proc pin {symbol x y net} {
    put "C {devices/$symbol.sym} $x $y 0 0 {name=p_$net lab=$net}"
}
proc note {x y text} { put "T {$text} $x $y 0 0 0.3 0.3 {}" }

# Geometry of a drawn string
set x0 200
set pitch 40
set trunk 0

# Draw a string of count units from x0 along row y as a meander, numbered from either end
#
# Units 2i and 2i+1 share their top pin wire and their body pin, which drops to the row's VSS bus below;
# units 2i+1 and 2i+2 share their bottom pin wire. Returns the free end: x, y.
proc chain {prefix count y {reverse 0} {joints {}}} {
    global values x0 pitch
    set length [format %.2f $values(res_unit_length)]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $pitch * $k}]
        set flip [expr {$k % 2 == 0}]
        set number [expr {$reverse ? $count - $k : $k + 1}]
        put "C {sky130_fd_pr/res_high_po_1p41.sym} $x $y 0 $flip {name=R${prefix}_$number L=$length model=res_high_po_1p41 spiceprefix=X mult=1}"
        if {$k == 0} { continue }
        set joint_y [expr {$k % 2 == 1 ? $y - 30 : $y + 30}]
        wire [expr {$x - $pitch}] $joint_y $x $joint_y
        if {[dict exists $joints [expr {$k - 1}]]} {
            label [expr {$x - $pitch / 2}] $joint_y [dict get $joints [expr {$k - 1}]]
        }
    }

    # body ties
    set bus [expr {$y + 60}]
    set previous $x0
    for {set k 0} {$k < $count} {incr k 2} {
        set x [expr {$x0 + $pitch * $k + 20}]
        wire $x $y $x $bus VSS
        wire $previous $bus $x $bus VSS
        set previous $x
    }

    set last [expr {$x0 + $pitch * ($count - 1)}]
    if {$count % 2} {
        return [list $last [expr {$y - 30}]]
    }
    return [list $last [expr {$y + 30}]]
}

# Join a row's VSS bus to the trunk on the left, and lead its first pin out to the left
proc start {y net} {
    global x0 trunk
    wire $trunk [expr {$y + 60}] $x0 [expr {$y + 60}] VSS
    wire $x0 [expr {$y + 30}] [expr {$x0 - 60}] [expr {$y + 30}] $net
    return [list [expr {$x0 - 60}] [expr {$y + 30}]]
}

# MOSFET with its junction areas; pins D G S B at (x+20,y-30) (x-20,y) (x+20,y+30) (x+20,y), the
# PMOS with S on top
proc mos {symbol name x y w l nf why} {
    set model [file rootname $symbol]
    put "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name
W=$w
L=$l
nf=$nf
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X}"
    if {$why ne ""} { note [expr {$x + 30}] [expr {$y - 60}] $why }
}

# Lead a pin out by a short stub to a label
proc stub {x y dx dy net} {
    wire $x $y [expr {$x + $dx}] [expr {$y + $dy}]
    label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx < 0}]
}

# Transmission gate across nodes a (top) and b (bottom), NMOS left and PMOS right
proc gate_pair {name x y a b bit why} {
    global values
    mos nfet_01v8_lvt ${name}N $x $y $values(switch_wn) 0.15 $values(switch_nfn) $why
    mos pfet_01v8_lvt ${name}P [expr {$x + 100}] $y $values(switch_wp) 0.35 $values(switch_nfp) ""
    wire [expr {$x + 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$y - 60}]
    wire [expr {$x + 20}] [expr {$y - 60}] [expr {$x + 120}] [expr {$y - 60}]
    wire [expr {$x + 120}] [expr {$y - 60}] [expr {$x + 120}] [expr {$y - 30}]
    wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 60}]
    wire [expr {$x + 20}] [expr {$y + 60}] [expr {$x + 120}] [expr {$y + 60}]
    wire [expr {$x + 120}] [expr {$y + 60}] [expr {$x + 120}] [expr {$y + 30}]
    label [expr {$x + 70}] [expr {$y - 60}] $a
    label [expr {$x + 70}] [expr {$y + 60}] $b
    stub [expr {$x - 20}] $y -20 0 tr$bit
    stub [expr {$x + 20}] $y 20 0 VSS
    stub [expr {$x + 80}] $y -20 0 tr${bit}_b
    stub [expr {$x + 120}] $y 20 0 VDD
}

# Dummy half on one node: drain and source both on it, gates on the complement of the switch's
proc dummy_half {name x y node bit} {
    global values
    set wn [expr {$values(switch_wn) / 2.0}]
    set wp [expr {$values(switch_wp) / 2.0}]
    mos nfet_01v8_lvt ${name}N $x $y [format %g $wn] 0.15 [expr {$values(switch_nfn) / 2}] ""
    mos pfet_01v8_lvt ${name}P [expr {$x + 100}] $y [format %g $wp] 0.35 [expr {$values(switch_nfp) / 2}] ""
    wire [expr {$x + 20}] [expr {$y - 30}] [expr {$x + 20}] [expr {$y - 60}]
    wire [expr {$x + 20}] [expr {$y - 60}] [expr {$x + 120}] [expr {$y - 60}]
    wire [expr {$x + 120}] [expr {$y - 60}] [expr {$x + 120}] [expr {$y - 30}]
    label [expr {$x + 70}] [expr {$y - 60}] $node
    stub [expr {$x + 20}] [expr {$y + 30}] 0 20 $node
    stub [expr {$x + 120}] [expr {$y + 30}] 0 20 $node
    stub [expr {$x - 20}] $y -20 0 tr${bit}_b
    stub [expr {$x + 20}] $y 20 0 VSS
    stub [expr {$x + 80}] $y -20 0 tr$bit
    stub [expr {$x + 120}] $y 20 0 VDD
}

# Joint index and net of each segment boundary, counted from the trimmed end
proc trim_joints {resistor count at_end} {
    global values
    set joints {}
    set units 0
    for {set bit 0} {$bit < $values(trim_bits)} {incr bit} {
        incr units [expr {$values(trim_lsb) << $bit}]
        set joint [expr {$at_end ? $count - 1 - $units : $units - 1}]
        dict set joints $joint r${resistor}_t$bit
    }
    return $joints
}

# Switches of one ladder resistor, a row above it, and the dummies a row above those
proc trim_switches {resistor end y dummies {x ""}} {
    global values x0 pitch
    if {$x eq ""} { set x [expr {$x0 + 40}] }
    set near $end
    for {set bit 0} {$bit < $values(trim_bits)} {incr bit} {
        set far r${resistor}_t$bit
        set last [expr {$values(trim_bits) - 1}]
        set why [expr {$bit == 0 ? "SW${resistor}_0 to SW${resistor}_$last: bit b shorts $values(trim_lsb) x 2^b units; on-resistance at ss, -40 C, 1.62 V under a tenth of a unit" : ""}]
        gate_pair SW${resistor}_$bit $x [expr {$y - 230}] $near $far $bit $why
        if {$dummies} {
            dummy_half SD${resistor}_${bit}A $x [expr {$y - 420}] $near $bit
            dummy_half SD${resistor}_${bit}B [expr {$x + 200}] [expr {$y - 420}] $far $bit
        }
        set near $far
        incr x [expr {$dummies ? 400 : 200}]
    }
    if {$dummies} {
        note $x0 [expr {$y - 520}] "SD${resistor}: complement-gated halves on both nodes, so the nodes see the same capacitance at every code"
    }
}

# TRIM input: RC low-pass, then two inverters on the network's own supply
proc trim_buffer {bit x y} {
    global values
    set rx [expr {$x - 200}]
    pin ipin $rx [expr {$y - 40}] TRIM$bit
    wire $rx [expr {$y - 40}] $rx [expr {$y - 10}] TRIM$bit
    put "C {sky130_fd_pr/res_high_po_0p35.sym} $rx [expr {$y + 20}] 0 0 {name=RTR$bit L=90 model=res_high_po_0p35 spiceprefix=X mult=1}"
    stub [expr {$rx - 20}] [expr {$y + 20}] -20 0 VSS
    set cx [expr {$x - 100}]
    wire $rx [expr {$y + 50}] [expr {$cx - 20}] [expr {$y + 50}]
    wire [expr {$cx - 20}] [expr {$y + 50}] [expr {$x - 40}] [expr {$y + 50}]
    wire [expr {$cx - 20}] [expr {$y + 50}] [expr {$cx - 20}] [expr {$y + 170}]
    mos nfet_01v8 CTR${bit} $cx [expr {$y + 170}] 10 10 1 ""
    stub [expr {$cx + 20}] [expr {$y + 140}] 0 -20 VSS
    stub [expr {$cx + 20}] [expr {$y + 200}] 0 20 VSS
    stub [expr {$cx + 20}] [expr {$y + 170}] 20 0 VSS
    label [expr {$x - 70}] [expr {$y + 50}] tr${bit}_rc
    if {$bit == 0} {
        note [expr {$rx - 40}] [expr {$y - 120}] "RTR, CTR: 100 kohm and a 0.8 pF gate, 80 ns, keep the register's edges and glitches out of the ladder"
        note [expr {$x + 20}] [expr {$y - 80}] "IA, IB: minimum inverters, static, they only hold the gates"
    }
    foreach stage {A B} input [list tr${bit}_rc tr${bit}_b] output [list tr${bit}_b tr$bit] {
        mos pfet_01v8 I${stage}${bit}P $x $y 2 0.15 1 ""
        mos nfet_01v8 I${stage}${bit}N $x [expr {$y + 100}] 1 0.15 1 ""
        wire [expr {$x - 20}] $y [expr {$x - 40}] $y
        wire [expr {$x - 40}] $y [expr {$x - 40}] [expr {$y + 100}]
        wire [expr {$x - 40}] [expr {$y + 100}] [expr {$x - 20}] [expr {$y + 100}]
        wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 70}]
        stub [expr {$x + 20}] [expr {$y - 30}] 0 -20 VDD
        stub [expr {$x + 20}] $y 20 0 VDD
        stub [expr {$x + 20}] [expr {$y + 130}] 0 20 VSS
        stub [expr {$x + 20}] [expr {$y + 100}] 20 0 VSS
        if {$stage eq "A"} {
            wire [expr {$x + 20}] [expr {$y + 50}] [expr {$x + 100}] [expr {$y + 50}]
            label [expr {$x + 60}] [expr {$y + 50}] $output
        } else {
            stub [expr {$x + 20}] [expr {$y + 50}] 60 0 $output
        }
        incr x 140
    }
}

put "v {xschem version=3.4.5 file_version=1.2}"
put "G {}"
put "K {}"
put "V {}"
put "S {}"
put "E {}"
put "T {Filter network} 0 -400 0 0 0.6 0.6 {}"
put "T {Generated by sizing/filter_network.tcl from sizing/filter_values.tcl; do not edit} 0 -340 0 0 0.3 0.3 {}"

set ladder_units [expr {$values(units_r) - $values(units_source)}]
set widest [expr {max($ladder_units, $values(units_r), $values(units_rg_top), $values(units_rg_bottom), $values(units_rf))}]
set cap_x [expr {$x0 + $pitch * $widest + 120}]
set rows [list 400 900 1500]
set gain_rows [list 1760 1960 2160]
for {set s 2} {$s <= $values(strings_rf)} {incr s} { lappend gain_rows [expr {2160 + 200 * ($s - 1)}] }
set bus_ys {}
foreach y [concat $rows $gain_rows] { lappend bus_ys [expr {$y + 60}] }

# VSS trunk and port
pin iopin $trunk -40 VSS
wire $trunk -40 $trunk [lindex $bus_ys 0] VSS
for {set k 1} {$k < [llength $bus_ys]} {incr k} {
    wire $trunk [lindex $bus_ys [expr {$k - 1}]] $trunk [lindex $bus_ys $k] VSS
}

# ladder resistors and capacitors
set w [format %.2f $values(mim_side)]
foreach {name count from to cap cap_units cap_bottom y text why} [list \
    1 $ladder_units IN N1 C1 $values(units_c1) VSS [lindex $rows 0] \
        "R1: $ladder_units units, R less the 20 kohm source" "C1: MIM units to ground" \
    2 $values(units_r) N1 N2 C2 $values(units_c2) OUT [lindex $rows 1] \
        "R2: $values(units_r) units of [format %.0f $values(res_unit)] ohm" "C2: returns to the output, bottom plate driven" \
    3 $values(units_r) N2 PLUS C3 $values(units_c3) VSS [lindex $rows 2] \
        "R3: $values(units_r) units" "C3: solved C3 less op-amp input and wire"] {
    note $x0 [expr {$y - 90}] $text
    lassign [start $y $from] sx sy
    if {$from eq "IN"} {
        pin ipin $sx $sy IN
    } else {
        label $sx $sy $from
    }
    set at_end [expr {$name == 1}]
    set end [expr {$at_end ? $to : $from}]
    lassign [chain $name $count $y 0 [trim_joints $name $count $at_end]] ex ey
    set trimmed [expr {$values(trim_lsb)*((1 << $values(trim_bits)) - 1)}]
    trim_switches $name $end $y [expr {$name == 3}] [expr {$x0 + 40 + ($at_end ? $pitch*($count - $trimmed) : 0)}]
    wire $ex $ey $cap_x $ey $to
    if {$to ne "PLUS"} { label [expr {($ex + $cap_x) / 2}] $ey $to }
    put "C {sky130_fd_pr/cap_mim_m3_1.sym} $cap_x [expr {$ey + 30}] 0 0 {name=$cap model=cap_mim_m3_1 W=$w L=$w MF=$cap_units spiceprefix=X}"
    note [expr {$cap_x + 30}] [expr {$ey + 10}] "$why, $cap_units units"
    label $cap_x [expr {$ey + 60}] $cap_bottom

    # C3 part device beside C3, and the PLUS port
    if {$cap eq "C3"} {
        set node_x $cap_x
        if {$values(c3_part_side) > 0} {
            set part_x [expr {$cap_x + 360}]
            set side [format %.2f $values(c3_part_side)]
            wire $cap_x $ey $part_x $ey PLUS
            wire $cap_x [expr {$ey + 60}] $part_x [expr {$ey + 60}] $cap_bottom
            put "C {sky130_fd_pr/cap_mim_m3_1.sym} $part_x [expr {$ey + 30}] 0 0 {name=C3P model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
            note [expr {$part_x + 30}] [expr {$ey + 10}] "C3P: fraction of C3 below one unit"
            set node_x $part_x
        }
        wire $node_x $ey [expr {$node_x + 120}] $ey PLUS
        pin iopin [expr {$node_x + 120}] $ey PLUS
    }
}

# gain network
note $x0 [expr {[lindex $gain_rows 0] - 90}] "RG: $values(units_rg_top) units from VDD and $values(units_rg_bottom) to the diode, level [format %.3f $values(gain_level)] V at MINUS"
note $x0 [expr {[lindex $gain_rows 2] - 90}] "RF: $values(strings_rf) string(s) of $values(units_rf) units, beta [format %.4f $values(beta)]"
set gain [list G_TOP $values(units_rg_top) VDD [lindex $gain_rows 0] G_BOT $values(units_rg_bottom) FOOT [lindex $gain_rows 1]]
for {set s 1} {$s <= $values(strings_rf)} {incr s} {
    lappend gain F$s $values(units_rf) OUT [lindex $gain_rows [expr {1 + $s}]]
}
set minus_x [expr {$x0 + $pitch * max($values(units_rg_top), $values(units_rg_bottom), $values(units_rf)) + 60}]
set previous ""
foreach {name count from y} $gain {
    lassign [start $y $from] sx sy
    if {$name eq "G_TOP"} {
        pin iopin $sx $sy VDD
    } elseif {$name eq "F1"} {
        pin ipin $sx $sy OUT
    } elseif {$from eq "FOOT"} {
        # Diode left of the VSS trunk, its drain and gate on the string's foot
        set dx [expr {$trunk - 100}]
        set dy [expr {$sy + 30}]
        wire $sx $sy [expr {$dx + 20}] $sy FOOT
        label $sx $sy FOOT
        mos nfet_01v8 MFOOT $dx $dy $values(diode_w) $values(diode_l) $values(diode_nf) ""
        note [expr {$dx - 420}] [expr {$dy + 60}] "MFOOT: [format %.1f [expr {$values(gain_current)*1e6}]] uA, its area keeps 1/f noise low"
        wire [expr {$dx - 20}] $dy [expr {$dx - 20}] $sy
        wire [expr {$dx - 20}] $sy [expr {$dx + 20}] $sy
        wire [expr {$dx + 20}] [expr {$dy + 30}] [expr {$dx + 20}] $dy
        wire [expr {$dx + 20}] $dy $trunk $dy VSS
    } else {
        label $sx $sy $from
    }
    lassign [chain $name $count $y [expr {$from eq "FOOT"}]] ex ey
    wire $ex $ey $minus_x $ey MINUS
    if {$previous eq ""} {
        wire $minus_x $ey [expr {$minus_x + 80}] $ey MINUS
        pin iopin [expr {$minus_x + 80}] $ey MINUS
    } else {
        wire $minus_x $previous $minus_x $ey MINUS
    }
    set previous $ey
}

# TRIM inputs
set buffer_x [expr {$cap_x + 900}]
note [expr {$buffer_x - 240}] -240 "TRIM0 to TRIM[expr {$values(trim_bits) - 1}]: static code from the trim register"
for {set bit 0} {$bit < $values(trim_bits)} {incr bit} {
    trim_buffer $bit $buffer_x [expr {100 + 360 * $bit}]
}

set file [open $output w]
puts $file [join $lines \n]
close $file
puts "filter_network: wrote $output"
