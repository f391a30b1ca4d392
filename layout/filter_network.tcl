# Filter network layout

set root [file dirname [file dirname [file normalize [info script]]]]
set values_file [file join $root sizing filter_values.tcl]
set output [file join $root build layout filter_network.gds]

# Geometry helpers, in um on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Magic wants each metal to reach past its via, so both metals are painted wider than the cut area
proc via {cut lower upper x y width {height ""}} {
    if {$height eq ""} { set height $width }
    set x [grid $x]
    set y [grid $y]
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    set margin [expr {$cut eq "via4" ? 0.2 : 0.1}]
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x - $w - $margin}] [expr {$y - $h - $margin}] [expr {$x + $w + $margin}] [expr {$y + $h + $margin}]
    }
    rect $cut [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Generate a kit device once and keep its cell for placing copies
proc master {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device master {*}$args
    set cell [instance list celldef master]
    select cell master
    delete
    select clear
    return $cell
}

# Common-centroid assignment of groups to the slots of a grid
#
# Slots come in pairs about the centre (k and its mirror). Odd units take the innermost slots, then each
# group takes pairs in turn by its share, from the centre outwards, so every group spreads over the array.
proc centroid {columns rows distances groups} {
    set count [expr {$columns * $rows}]
    set pairs {}
    set middle {}
    for {set k 0} {$k < $count} {incr k} {
        set row [expr {$k / $columns}]
        set column [expr {$k % $columns}]
        set mirror [expr {($rows - 1 - $row) * $columns + ($columns - 1 - $column)}]
        if {$k == $mirror} {
            set middle $k
        } elseif {$k < $mirror} {
            lappend pairs [list $k $mirror [lindex $distances $k]]
        }
    }
    set pairs [lsort -real -index 2 $pairs]

    set total 0
    set singles {}
    foreach {name units} $groups {
        incr total $units
        set wanted($name) [expr {$units / 2}]
        set taken($name) 0
        if {$units % 2} { lappend singles $name }
    }
    if {$total != $count} {
        error "centroid: $total units for $count slots"
    }

    array set slot {}
    if {$middle ne ""} {
        set slot($middle) [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    foreach {first second} $singles {
        lassign [lindex $pairs 0] a b
        set pairs [lrange $pairs 1 end]
        set slot($a) $first
        set slot($b) $second
    }

    set left [llength $pairs]
    set index 0
    foreach pair $pairs {
        incr index
        set best ""
        foreach {name units} $groups {
            if {$taken($name) >= $wanted($name)} continue
            set due [expr {$wanted($name) * double($index) / $left - $taken($name)}]
            if {$best eq "" || $due > $bestdue} {
                set best $name
                set bestdue $due
            }
        }
        incr taken($best)
        set slot([lindex $pair 0]) $best
        set slot([lindex $pair 1]) $best
    }

    set result {}
    for {set k 0} {$k < $count} {incr k} { lappend result $slot($k) }
    return $result
}

# Trim segment nets at the unit joints: R1 counts its segments from its far end, R2 and R3 from their first unit
proc segment_joint {name k count} {
    if {$name ni {R1 R2 R3}} { return "" }
    set from_end [expr {$name eq "R1" ? $count - $k : $k}]
    for {set bit 0} {$bit < $::trim_bits} {incr bit} {
        if {$from_end == $::values(trim_lsb) * ((2 << $bit) - 1)} { return "[string tolower $name]_t$bit" }
    }
    return ""
}

# Place the node columns of each switch bank and list the channel tracks that run on to them
proc node_columns {edges_name strap_right} {
    upvar $edges_name edges
    global node_x trim_bits
    set segments {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} { lappend segments $bit }

    # R1: N1 and the segment nets from the left, each track stopping at its own column
    set x [expr {[lindex $edges(R1) 1] + 4.0}]
    set node_x(R1,N1) $x
    foreach bit $segments { set node_x(R1,r1_t$bit) [expr {$x + 1.0 + $bit}] }

    # R2: columns right of its bank, N1 the farthest from the string
    set x [expr {[lindex $edges(R2) 0] - 8.0}]
    set node_x(R2,N1) $x
    foreach bit $segments { set node_x(R2,r2_t$bit) [expr {$x + $trim_bits - $bit}] }

    # R3: N2 first, then the segment nets, the highest track on the left
    set x [expr {$strap_right + 2.2}]
    set node_x(R3,N2) $x
    foreach bit $segments { set node_x(R3,r3_t$bit) [expr {$x + $trim_bits - $bit}] }

    set result [list 3 N1 $node_x(R2,N1) 1 N2 $node_x(R3,N2)]
    foreach bit $segments {
        lappend result 4 r1_t$bit $node_x(R1,r1_t$bit) 2 r2_t$bit $node_x(R2,r2_t$bit) 0 r3_t$bit $node_x(R3,r3_t$bit)
    }
    return $result
}

# Contact cut of exact size, both metals within the box
proc cut {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Metal2 strap and metal3 column, the column as wide as a via2 pad so no notch forms between two pads
proc strap {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}
proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.24}] [expr {min($y1, $y2) - 0.24}] [expr {$x + 0.24}] [expr {max($y1, $y2) + 0.24}]
}
proc line4 {y x1 x2} {
    rect metal4 [expr {min($x1, $x2) - 0.24}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.24}] [expr {$y + 0.18}]
}

# Kit transistor of one size, generated once and placed by its centre
#
# Returns its geometry: stripe x, finger x with the gate pads each finger has, ring half sizes, gate strap heights.
# Fingers shorter than 0.3 um get alternate gate contacts from the generator, even fingers at the bottom.
proc transistor {device w l nf x y} {
    global transistors
    set key "$device $w $l $nf"
    if {![info exists transistors($key)]} {
        set transistors($key) [master $device w $w l $l nf $nf guard 1]
    }
    place $transistors($key) $x $y
    set alternate [expr {$nf > 1 && $l < 0.3}]
    set pitch [expr {$l + ($alternate ? 0.33 : 0.29)}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        set pads [expr {$alternate ? ($k % 2 ? "top" : "bottom") : "top bottom"}]
        lappend fingers [list [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $pads]
    }
    set pmos [string match *pfet* $device]
    set half [expr {$w / 2.0}]
    set pad [expr {$half + ($pmos ? 0.32 : 0.295)}]
    dict create x $x y $y w $w half $half stripes $stripes fingers $fingers \
        ring_x [expr {$nf * $pitch / 2.0 + 0.57}] ring_y [expr {$half + ($pmos ? 0.83 : 0.785)}] \
        top [expr {$y + $pad}] bottom [expr {$y - $pad}]
}

# Net name on a metal3 column, so extraction and LVS reports use it
proc tag {net x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net center metal3
}

# Via1 on a stripe at y, narrow across the stripe
proc stripe_via {x y} { cut via1 $x $y 0.26 0.32 }

# Ring tie on the ring's left or right side at y: li to metal1 to metal2
proc ring_tie {device side y} {
    set x [expr {[dict get $device x] + ($side eq "left" ? -1 : 1) * [dict get $device ring_x]}]
    via mcon locali metal1 $x $y 0.23
    via via1 metal1 metal2 $x $y 0.26
    return $x
}

# Gate straps over the pads, top and bottom, joined by a metal3 column at x
proc gate_column {device x} {
    foreach side {top bottom} {
        set y [dict get $device $side]
        set xs [list $x]
        foreach finger [dict get $device fingers] {
            lassign $finger fx pads
            if {$side ni $pads} continue
            cut via1 $fx $y 0.32 0.26
            lappend xs $fx
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
        via via2 metal2 metal3 $x $y 0.28
    }
    column $x [dict get $device bottom] [dict get $device top]
}

# Finger width, length and count of the switch rows
proc switch_fingers {row} {
    global values
    if {$row eq "pmos"} {
        return [list [expr {$values(switch_wp) / $values(switch_nfp)}] 0.35 $values(switch_nfp)]
    }
    return [list [expr {$values(switch_wn) / $values(switch_nfn)}] 0.15 $values(switch_nfn)]
}

# Width of one bank from its left ring to its right ring
proc bank_width {dummies} {
    global trim_bits
    set total 0.0
    foreach row {pmos nmos} pitch {0.64 0.48} {
        set nf [lindex [switch_fingers $row] 2]
        set unit [expr {$nf * $pitch + 1.14}]
        if {$dummies} { set unit [expr {$unit + 2 * ($nf / 2 * $pitch + 1.14)}] }
        set total [expr {$total + $trim_bits * $unit}]
    }
    return [expr {$total + $::bank_gap}]
}

# Switch bank of one string: a continuous PMOS row beside a continuous NMOS row
#
# Each bit is a transmission gate between its near and far node; with dummies, the PMOS and NMOS halves of the
# dummy sit on either side of it. The rows stand side by side with their channels' lower edges level, so every
# node net has one strap level through both rows and meets its column, placed by node_columns, at the bank's
# side. Gate columns run to the bus lines at bus_y, up or down; the rings are tied at the end away from the
# columns to the supply columns at supply_x.
proc switch_bank {name nodes dummies x0 y_base bus_y_name supply_name tie_side} {
    upvar $bus_y_name bus_y $supply_name supply_x
    global node_x trim_bits gate_columns
    set gate_columns {}
    set bits {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} { lappend bits $bit }

    # Devices of each row, left to right: kind, bit, stripe nets, gate net
    foreach row {pmos nmos} {
        set units($row) {}
        foreach bit $bits {
            set near [lindex $nodes $bit]
            set far [lindex $nodes [expr {$bit + 1}]]
            set on [expr {$row eq "pmos" ? "tr${bit}_b" : "tr$bit"}]
            set off [expr {$row eq "pmos" ? "tr$bit" : "tr${bit}_b"}]
            if {$dummies} { lappend units($row) [list half $near $near $off] }
            lappend units($row) [list switch $near $far $on]
            if {$dummies} { lappend units($row) [list half $far $far $off] }
        }
    }

    # Sizes: switch fingers from the sizing, dummy halves with half the fingers
    set kit(pmos) sky130_fd_pr__pfet_01v8_lvt
    set kit(nmos) sky130_fd_pr__nfet_01v8_lvt
    set pitch(pmos) 0.64
    set pitch(nmos) 0.48
    foreach row {pmos nmos} {
        set finger($row) [switch_fingers $row]
        set row_y($row) [expr {$y_base + [lindex $finger($row) 0] / 2.0}]
    }

    # Row widths from ring to ring, the NMOS row right of the PMOS row
    foreach row {pmos nmos} {
        lassign $finger($row) w l nf
        set width($row) 0.0
        foreach unit $units($row) {
            set fingers [expr {[lindex $unit 0] eq "half" ? $nf / 2 : $nf}]
            set width($row) [expr {$width($row) + $fingers * $pitch($row) + 1.14}]
        }
    }
    set start(pmos) $x0
    set start(nmos) [expr {$x0 + $width(pmos) + $::bank_gap}]

    # Strap levels from the channels' lower edge: the nodes, then each row's ring tie
    set levels [concat $nodes tie_nmos tie_pmos]
    set placed {}
    foreach row {nmos pmos} {
        lassign $finger($row) w l nf
        set x $start($row)
        set devices($row) {}
        foreach unit $units($row) {
            lassign $unit kind source drain gate
            set fingers [expr {$kind eq "half" ? $nf / 2 : $nf}]
            set half [expr {$fingers * $pitch($row) / 2.0 + 0.57}]
            set device [transistor $kit($row) $w $l $fingers [expr {$x + $half}] $row_y($row)]
            set x [expr {$x + 2 * $half}]
            lappend devices($row) $device

            # Stripes: even ones on the source, odd ones on the drain, each on its net's level
            set k 0
            foreach sx [dict get $device stripes] {
                set net [expr {$k % 2 ? $drain : $source}]
                set level [expr {$y_base + 0.35 + 0.6 * [lsearch -exact $levels $net]}]
                stripe_via $sx $level
                lappend extent($net) $sx
                incr k
            }

            # Gate column in the device, clear of every other column of the bank
            set reach [expr {$half - 0.45}]
            set cx [dict get $device x]
            set chosen ""
            for {set step 0} {$step <= 2 * $reach / 0.05} {incr step} {
                set offset [expr {($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]
                if {abs($offset) > $reach} continue
                set candidate [expr {$cx + $offset}]
                set clear 1
                foreach used $gate_columns {
                    if {abs($used - $candidate) < 1.0} { set clear 0 ; break }
                }
                if {$clear} { set chosen $candidate ; break }
            }
            if {$chosen eq ""} { error "switch bank $name: no room for the gate column of $gate" }
            lappend gate_columns $chosen
            gate_column $device $chosen
            set y [expr {$bus_y($gate) > $row_y($row) ? [dict get $device top] : [dict get $device bottom]}]
            column $chosen $y $bus_y($gate)
            via via3 metal3 metal4 $chosen $bus_y($gate) 0.4
            tag $gate $chosen $y
            lappend taps($gate) $chosen
        }
    }

    # Node straps through both rows out to the columns, and the columns themselves
    foreach net $nodes {
        set x $node_x($name,$net)
        set level [expr {$y_base + 0.35 + 0.6 * [lsearch -exact $levels $net]}]
        strap $level [tcl::mathfunc::min $x {*}$extent($net)] [tcl::mathfunc::max $x {*}$extent($net)]
        via via2 metal2 metal3 $x $level 0.28
        set ::node_levels($name,$net) [list $level]
    }

    # Ring ties at the end away from the columns, each row on a level of its own
    foreach row {pmos nmos} supply {VDD VSS} {
        set level [expr {$y_base + 0.35 + 0.6 * [lsearch -exact $levels tie_$row]}]
        set end [expr {$tie_side eq "left" ? [lindex $devices($row) 0] : [lindex $devices($row) end]}]
        set x [ring_tie $end $tie_side $level]
        strap $level $x $supply_x($supply)
        via via2 metal2 metal3 $supply_x($supply) $level 0.28
        lappend ::supply_taps($supply) $level
    }
    return [array get taps]
}

# Trim input of one bit: RC low-pass and two inverters
#
# The resistor stands on the left with TRIM at its foot; the NMOS capacitor and the inverters follow to the
# right in the bit's row. Every strap runs left to the supply and bus columns at bus_x.
proc trim_driver {bit x_resistor x_rc y bus_x_name} {
    upvar $bus_x_name bus_x
    set length 90.0
    set centre 30.0

    # RC resistor, TRIM port at its foot
    place [master sky130_fd_pr__res_high_po_0p35 l $length guard 0] $x_resistor $centre ;# about 100 kohm
    set foot [expr {$centre - $length / 2.0 - 1.0}]
    set head [expr {$centre + $length / 2.0 + 1.0}]
    set port_y [expr {$foot - 1.5}]
    rect metal1 [expr {$x_resistor - 0.125}] $port_y [expr {$x_resistor + 0.125}] $foot
    cut via1 $x_resistor $port_y 0.32 0.32
    rect metal2 [expr {$x_resistor - 0.6}] [expr {$port_y - 0.3}] [expr {$x_resistor + 0.6}] [expr {$port_y + 0.3}]
    box values [grid [expr {$x_resistor - 0.6}]]um [grid [expr {$port_y - 0.3}]]um [grid [expr {$x_resistor + 0.6}]]um [grid [expr {$port_y + 0.3}]]um
    label TRIM$bit center metal2
    port make

    # Resistor head to the bit's rc column
    set level [expr {$head + 1.5 + 0.6 * $bit}]
    rect metal1 [expr {$x_resistor - 0.125}] $head [expr {$x_resistor + 0.125}] $level
    cut via1 $x_resistor $level 0.32 0.32
    strap $level $x_resistor $x_rc
    via via2 metal2 metal3 $x_rc $level 0.28
    set rc_low $level

    # NMOS capacitor, drain, source and body on VSS
    set cap [transistor sky130_fd_pr__nfet_01v8 10 10 1 [expr {$x_rc + 11.0 - $bit}] $y] ;# about 0.8 pF
    foreach sx [dict get $cap stripes] { stripe_via $sx $y }
    set tie [ring_tie $cap left $y]
    strap $y $bus_x(VSS) [lindex [dict get $cap stripes] end]
    via via2 metal2 metal3 $bus_x(VSS) $y 0.28
    set gate_y [dict get $cap top]
    cut via1 [dict get $cap x] $gate_y 0.32 0.26
    strap $gate_y [dict get $cap x] $x_rc
    via via2 metal2 metal3 $x_rc $gate_y 0.28
    set low [list $y]

    # Inverters: PMOS over NMOS, drains joined on a metal3 column to the right
    set input $x_rc
    set right [expr {[dict get $cap x] + [dict get $cap ring_x]}]
    set outputs {}
    foreach name [list tr${bit}_b tr$bit] {
        set cx [expr {$right + 3.0}]
        set out_x [expr {$cx + 2.0}]
        foreach device {nfet pfet} w {1 2} dy {-2.0 2.5} supply {VSS VDD} {
            set mos [transistor sky130_fd_pr__${device}_01v8 $w 0.15 1 $cx [expr {$y + $dy}]]
            set yc [dict get $mos y]
            set offset [expr {min($w / 2.0 - 0.16, 0.5)}]
            lassign [dict get $mos stripes] source drain
            stripe_via $source [expr {$yc - $offset}]
            stripe_via $drain [expr {$yc + $offset}]
            ring_tie $mos left [expr {$yc - $offset}]
            strap [expr {$yc - $offset}] $source $bus_x($supply)
            via via2 metal2 metal3 $bus_x($supply) [expr {$yc - $offset}] 0.28
            strap [expr {$yc + $offset}] $drain $out_x
            via via2 metal2 metal3 $out_x [expr {$yc + $offset}] 0.28
            lappend drain_y($name) [expr {$yc + $offset}]
            set gate_y [dict get $mos top]
            cut via1 $cx $gate_y 0.32 0.26

            # The unused bottom pad is below metal1's least area on its own
            rect metal1 [expr {$cx - 0.18}] [expr {[dict get $mos bottom] - 0.13}] [expr {$cx + 0.18}] [expr {[dict get $mos bottom] + 0.13}]
            rect metal2 [expr {$input - 0.16}] [expr {$gate_y - 0.13}] [expr {$cx + 0.16}] [expr {$gate_y + 0.13}]
            via via2 metal2 metal3 $input $gate_y 0.28
            lappend low [expr {$yc - $offset}]
            if {$input == $x_rc} { set rc_low [expr {min($rc_low, $gate_y)}] }
            lappend gate_levels($name) $gate_y
        }
        if {$input != $x_rc} {
            column $input [tcl::mathfunc::min {*}$gate_levels($name)] [tcl::mathfunc::max {*}$gate_levels($name)]
        }
        set output_y [expr {$y + ($name eq "tr$bit" ? 0.7 : 1.3)}]
        column $out_x [tcl::mathfunc::min {*}$drain_y($name)] [tcl::mathfunc::max {*}$drain_y($name)]
        strap $output_y $out_x $bus_x($name)
        via via2 metal2 metal3 $out_x $output_y 0.28
        via via2 metal2 metal3 $bus_x($name) $output_y 0.28
        lappend low $output_y
        set input $out_x
        set right [expr {$cx + 1.0}]
    }
    column $x_rc $rc_low [expr {$head + 1.5 + 0.6 * $bit}]
    tag tr${bit}_rc $x_rc $rc_low
    return [tcl::mathfunc::min {*}$low]
}

# Trim switches, dummies, drivers and TRIM lines
#
# The TRIM lines leave the drivers on metal3 columns at the cell's left edge, cross over the ladder on
# metal4 above its top channel and come down on metal3 right of R1's and R3's banks, so they never run
# beside N1, N2, PLUS or MINUS and cross the ladder tracks only at right angles.
proc draw_trim {trim_name tracks_name resistor_top} {
    upvar $trim_name trim $tracks_name track_y
    global trim_bits node_x spine_x node_levels supply_taps bus_top
    array unset supply_taps

    # Bus lines: left and right columns, and the line over the ladder
    set lines {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} { lappend lines tr$bit tr${bit}_b }
    set index 0
    foreach net [concat $lines VSS VDD] {
        set left_x($net) [expr {1.5 + $index}]
        set right_x($net) [expr {$spine_x(VSS) - 15.35 + $index}]
        set top_y($net) [expr {$resistor_top + 2.0 + $index + ($net eq "VDD" ? 1.5 : 0.0)}]
        incr index
    }

    # R1's bank, gates up to the line over the ladder
    lassign $trim(R1) x1 y1 x2 y2
    set taps_r1 [switch_bank R1 {N1 r1_t0 r1_t1 r1_t2 r1_t3} 0 [expr {$node_x(R1,r1_t3) + 2.0}] \
        [expr {$y1 + 2.0}] top_y right_x right]
    node_columns_draw R1 [list N1 $track_y(3,N1) r1_t0 $track_y(4,r1_t0) r1_t1 $track_y(4,r1_t1) \
        r1_t2 $track_y(4,r1_t2) r1_t3 $track_y(4,r1_t3)]

    # R2's bank, gates up to its own lines from the left columns
    lassign $trim(R2) x1 y1 x2 y2
    set wp [lindex [switch_fingers pmos] 0]
    set base [expr {$y2 - $wp - 10.1}]
    set index 0
    foreach net $lines {
        set r2_y($net) [expr {$base + $wp + 2.3 + $index}]
        incr index
    }
    set taps_r2 [switch_bank R2 {N1 r2_t0 r2_t1 r2_t2 r2_t3} 0 [expr {$node_x(R2,N1) - 3.0 - [bank_width 0]}] \
        $base r2_y left_x left]
    node_columns_draw R2 [list N1 $track_y(3,N1) r2_t0 $track_y(2,r2_t0) r2_t1 $track_y(2,r2_t1) \
        r2_t2 $track_y(2,r2_t2) r2_t3 $track_y(2,r2_t3)]

    # R3's bank with its dummies, gates down to its own lines from the right columns
    lassign $trim(R3) x1 y1 x2 y2
    set wp [lindex [switch_fingers pmos] 0]
    set base [expr {$y2 - $wp - 2.1}]
    set index 0
    foreach net $lines {
        set r3_y($net) [expr {$base - 10.0 + $index}]
        incr index
    }
    set taps_r3 [switch_bank R3 {N2 r3_t0 r3_t1 r3_t2 r3_t3} 1 [expr {$node_x(R3,r3_t0) + 2.0}] \
        $base r3_y right_x right]
    node_columns_draw R3 [list N2 $track_y(1,N2) r3_t0 $track_y(0,r3_t0) r3_t1 $track_y(0,r3_t1) \
        r3_t2 $track_y(0,r3_t2) r3_t3 $track_y(0,r3_t3)]

    # Drivers, bit 0 at the top
    set low {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        lappend low [trim_driver $bit [expr {14.0 + 3.0 * $bit}] [expr {26.0 + $bit}] [expr {66.0 - 13.0 * $bit}] left_x]
    }
    set bottom [tcl::mathfunc::min {*}$low]

    # Local lines of R2 and R3
    foreach net $lines {
        set xs [dict get $taps_r2 $net]
        line4 $r2_y($net) $left_x($net) [tcl::mathfunc::max {*}$xs]
        via via3 metal3 metal4 $left_x($net) $r2_y($net) 0.4
        set xs [dict get $taps_r3 $net]
        line4 $r3_y($net) [tcl::mathfunc::min {*}$xs] $right_x($net)
        via via3 metal3 metal4 $right_x($net) $r3_y($net) 0.4
    }

    # Columns and the line over the ladder; VSS and VDD run on to their spines
    foreach net [concat $lines VSS VDD] {
        column $left_x($net) $bottom $top_y($net)
        tag $net $left_x($net) $top_y($net)
        via via3 metal3 metal4 $left_x($net) $top_y($net) 0.4
        if {$net in $lines} {
            set right_low $r3_y($net)
            line4 $top_y($net) $left_x($net) $right_x($net)
        } else {
            set right_low [tcl::mathfunc::min {*}$supply_taps($net)]
            line4 $top_y($net) $left_x($net) [expr {$spine_x($net) + 0.76}]
            set bus_top($net) $top_y($net)
        }
        column $right_x($net) $right_low $top_y($net)
        via via3 metal3 metal4 $right_x($net) $top_y($net) 0.4
    }
    return [expr {$top_y(VDD) + 1.0}]
}

# Gain network diode with its top at y: drains and gates on FOOT, sources and guard ring on VSS
#
# Odd stripes are drains and even ones sources. The drain strap runs over the upper half of the stripes and
# the source strap over the lower half, both on metal2 out to the spines, and the gate pads join the drain
# strap on a metal3 column beyond the ring, over the source strap. Returns the device's lowest edge.
proc draw_diode {x top reach_name} {
    global values spine_x
    upvar $reach_name reach
    set w [expr {$values(diode_w) / $values(diode_nf)}]
    set y [expr {$top - $w / 2.0 - 1.5}]
    set diode [transistor sky130_fd_pr__nfet_01v8 $w $values(diode_l) $values(diode_nf) $x $y] ;# 300/20 um, low 1/f noise
    set drain_y [expr {$y + $w / 4.0}]
    set source_y [expr {$y - $w / 4.0}]
    set index 0
    foreach sx [dict get $diode stripes] {
        stripe_via $sx [expr {$index % 2 ? $drain_y : $source_y}]
        incr index
    }
    set left [lindex [dict get $diode stripes] 0]
    set right [expr {$x + [dict get $diode ring_x]}]
    ring_tie $diode right $source_y
    strap $source_y $left $spine_x(VSS)
    strap $drain_y [lindex [dict get $diode stripes] 1] $spine_x(FOOT)

    # Gate pads, top and bottom, to the drain strap beyond the ring
    set joint [expr {$right + 1.5}]
    foreach side {top bottom} {
        set gate_y [dict get $diode $side]
        set xs [list $joint]
        foreach finger [dict get $diode fingers] {
            lassign $finger fx pads
            cut via1 $fx $gate_y 0.32 0.26
            lappend xs $fx
        }
        strap $gate_y [tcl::mathfunc::min {*}$xs] $joint
        via via2 metal2 metal3 $joint $gate_y 0.28
    }
    via via2 metal2 metal3 $joint $drain_y 0.28
    column $joint [dict get $diode bottom] [dict get $diode top]

    # Spine connections: metal2 to metal3 to metal4
    foreach net {VSS FOOT} strap_y [list $source_y $drain_y] {
        set sx $spine_x($net)
        rect metal3 [expr {$sx - 0.9}] [expr {$strap_y - 0.3}] [expr {$sx + 0.9}] [expr {$strap_y + 0.3}]
        via via2 metal2 metal3 [expr {$sx - 0.5}] $strap_y 0.4
        via via3 metal3 metal4 [expr {$sx + 0.5}] $strap_y 0.4
        lappend reach($net) $strap_y
    }
    expr {$y - [dict get $diode ring_y]}
}

# Node columns of a bank from their channel tracks to the straps
proc node_columns_draw {name sources} {
    global node_x node_levels
    foreach {net track} $sources {
        set x $node_x($name,$net)
        via via2 metal2 metal3 $x $track 0.28
        tag $net $x $track
        column $x [tcl::mathfunc::min $track {*}$node_levels($name,$net)] [tcl::mathfunc::max $track {*}$node_levels($name,$net)]
    }
}

proc draw {} {
    global values spine_x

    # Resistor geometry of the kit's res_high_po_1p41 generator
    set pitch 1.89
    set length [format %.2f $values(res_unit_length)]
    set head [expr {$length / 2.0 + 2.05}]
    set ring [expr {$length / 2.0 + 2.73}]
    set ends 2
    set track 0.8

    # Reserved width left of the ladder rows for R2's trim switches
    set trim_left 100.0

    # Ladder rows, top to bottom: string, start net, end net, units, first unit on the left, start side
    set ladder_units [expr {$values(units_r) - $values(units_source)}]
    set ladder [list \
        R1 IN N1 $ladder_units 1 top \
        R2 N1 N2 $values(units_r) 1 top \
        SHIELD VSS VSS 0 1 top \
        R3 N2 PLUS $values(units_r) 0 top]
    set widest 0
    foreach {name first last count leftward side} $ladder {
        set widest [expr {max($widest, $count)}]
    }
    set ladder_slots [expr {$widest + 2 * $ends}]
    set axis [grid [expr {$trim_left + $ladder_slots * $pitch / 2.0 + 1.0}]]

    # Gain network strings, interleaved in two rows of their own
    set strings [list RGT VDD MINUS $values(units_rg_top) RGB MINUS FOOT $values(units_rg_bottom)]
    for {set s 1} {$s <= $values(strings_rf)} {incr s} {
        lappend strings RF$s OUT MINUS $values(units_rf)
    }

    # Two rows, the upper one moved by half a pitch so both rows reach the shared channel in their own columns
    set units 0
    set groups {}
    foreach {name first last count} $strings {
        incr units $count
        lappend groups $name $count
    }
    set columns [expr {($units + 1) / 2}]
    if {2 * $columns > $units} { lappend groups D [expr {2 * $columns - $units}] }
    set centre [expr {(($columns - 1) * $pitch + $pitch / 2.0) / 2.0}]
    set distances {}
    for {set k 0} {$k < 2 * $columns} {incr k} {
        set row [expr {$k / $columns}]
        lappend distances [expr {abs(($k % $columns) * $pitch + $row * $pitch / 2.0 - $centre)}]
    }
    set resistor_slots [centroid $columns 2 $distances $groups]

    # Each row is one generated device of 5 kohm units with two dummies at each end
    set row_units [expr {$columns + 2 * $ends}]
    set resistor [master sky130_fd_pr__res_high_po_1p41 w $values(res_width) l $length nx $row_units guard 1] ;# 5 kohm, the sizing's unit
    set half_row [expr {$row_units * $pitch / 2.0 + 0.325}]
    set centre_x $axis

    # Unit terminals by chain
    foreach {name first last count} $strings {
        set lower {}
        set upper {}
        for {set k 0} {$k < 2 * $columns} {incr k} {
            if {[lindex $resistor_slots $k] ne $name} continue
            if {$k < $columns} { lappend lower $k } else { lappend upper $k }
        }
        set upper [lsort -integer -decreasing $upper]
        set order [concat $lower $upper]
        if {[llength $lower] % 2} { set side bottom } else { set side top }
        if {[llength $lower] == 0} { set side bottom }
        set net $first
        set step 0
        foreach k $order {
            incr step
            set next [expr {$step == $count ? $last : "${name}_$step"}]
            if {$k >= $columns && $step == [llength $lower] + 1} { set side bottom }
            set exit [expr {$side eq "bottom" ? "top" : "bottom"}]
            set terminal($k,$side) $net
            set terminal($k,$exit) $next
            set net $next
            set side $exit
        }
    }

    # Channel terminals: channel 0 under the lower row, 1 between the rows, 2 over the upper row
    for {set row 0} {$row < 2} {incr row} {
        set shift [expr {$row * $pitch / 2.0}]
        for {set column 0} {$column < $row_units} {incr column} {
            set x [expr {$centre_x + $shift + ($column - ($row_units - 1) / 2.0) * $pitch}]
            set slot [expr {$column - $ends}]
            if {$slot < 0 || $slot >= $columns} {
                set bottom VSS
                set top VSS
            } else {
                set k [expr {$row * $columns + $slot}]
                if {[lindex $resistor_slots $k] eq "D"} {
                    set bottom VSS
                    set top VSS
                } else {
                    set bottom $terminal($k,bottom)
                    set top $terminal($k,top)
                }
            }
            lappend pins($row) [list $row $x bottom $bottom] [list $row $x top $top]
        }
    }
    set channel(0) {}
    set channel(1) {}
    set channel(2) {}
    foreach row {0 1} {
        foreach pin $pins($row) {
            lassign $pin row x side net
            lappend channel([expr {$side eq "bottom" ? $row : $row + 1}]) [list $x $net $row $side]
        }
    }

    # Guard rings to VSS, the lower one below and the upper one above
    set guard_x [expr {$centre_x - $half_row - 0.4}]
    lappend channel(0) [list $guard_x VSS 0 guard]
    lappend channel(2) [list [expr {$guard_x + $pitch / 2.0}] VSS 1 guard]

    # Spine columns on the right, one a net, reached by every array
    set nets {VSS OUT N2 N1 VDD PLUS MINUS FOOT}
    set side_cap [format %.2f $values(mim_side)]
    set half_cap [expr {$side_cap / 2.0}]
    set cap_width [expr {2 * $half_cap + 1.86}]
    set cap_column [expr {$cap_width + 2.0}]
    set shield 18.9
    set cap_row [expr {2 * $half_cap + 0.4 + 2.0 + $shield + 1.6}]

    set cap_units [expr {$values(units_c1) + $values(units_c2) + $values(units_c3)}]
    set part [expr {$values(c3_part_side) > 0}]
    set inner [expr {$cap_units + $part}]
    set inner_columns [expr {int(ceil(sqrt($inner)))}]
    set inner_rows [expr {int(ceil(double($inner) / $inner_columns))}]
    set cap_columns [expr {$inner_columns + 2}]
    set cap_rows [expr {$inner_rows + 2}]
    set cap_right [expr {$cap_columns * $cap_column}]
    set ladder_right [expr {$axis + $ladder_slots * $pitch / 2.0 + $pitch}]
    set trim_right 120.0
    set first_spine [expr {max($cap_right, $ladder_right + $trim_right) + 6.0}]
    set index 0
    foreach net $nets {
        set spine_x($net) [expr {$first_spine + 4.0 * $index}]
        incr index
    }

    # Left-edge track assignment in each channel
    foreach number {0 1 2} {
        array unset span
        foreach pin $channel($number) {
            lassign $pin x net
            if {![info exists span($net)]} {
                set span($net) [list $x $x]
            } else {
                lassign $span($net) low high
                set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            }
        }
        set segments {}
        foreach net [array names span] {
            lassign $span($net) low high
            if {[info exists spine_x($net)]} { set high $spine_x($net) }
            lappend segments [list $net $low $high]
        }
        set ends_at {}
        foreach segment [lsort -real -index 1 [lsort -index 0 $segments]] {
            lassign $segment net low high

            # VSS keeps the top track over the gain network, so it shields R3's PLUS track above it
            if {$number == 2 && $net eq "VSS"} {
                set shield_segment $segment
                continue
            }
            set chosen -1
            for {set t 0} {$t < [llength $ends_at]} {incr t} {
                if {[lindex $ends_at $t] + 1.0 < $low} {
                    set chosen $t
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $ends_at]
                lappend ends_at $high
            } else {
                lset ends_at $chosen $high
            }
            set track_of($number,$net) $chosen
            set segment_of($number,$net) [list $low $high]
        }
        if {$number == 2} {
            lassign $shield_segment net low high
            set track_of(2,VSS) [llength $ends_at]
            set segment_of(2,VSS) [list $low $high]
            lappend ends_at $high
        }
        set tracks($number) [llength $ends_at]
    }

    # Rows and track heights, from the lower row up
    set row_y(0) 0.0
    set gap [expr {max(($tracks(1) + 1) * $track, 2.0)}]
    set row_y(1) [expr {2 * $head + $gap}]
    set base(0) [expr {$row_y(0) - $head}]
    set base(1) [expr {$row_y(0) + $head}]
    set base(2) [expr {$row_y(1) + $head}]
    set direction(0) -1
    set direction(1) 1
    set direction(2) 1

    # Place the resistor rows
    place $resistor $centre_x $row_y(0)
    place $resistor [expr {$centre_x + $pitch / 2.0}] $row_y(1)

    # Draw channel wiring: metal1 stubs up or down to metal2 tracks
    foreach number {0 1 2} {
        foreach pin $channel($number) {
            lassign $pin x net row side
            set y [expr {$base($number) + $direction($number) * ($track_of($number,$net) + 1) * $track}]
            if {$side eq "guard"} {
                if {$row == 0} {
                    set edge [expr {$row_y(0) - $ring}]
                    set tie [expr {$edge + 0.3}]
                    rect locali [expr {$x - 0.3}] $edge [expr {$x + 0.5}] [expr {$edge + 0.6}]
                } else {
                    set edge [expr {$row_y(1) + $ring}]
                    set tie [expr {$edge - 0.3}]
                    rect locali [expr {$x - 0.3}] $edge [expr {$x + 0.5}] [expr {$edge - 0.6}]
                }
                via mcon locali metal1 $x $tie 0.23
                rect metal1 [expr {$x - 0.15}] $tie [expr {$x + 0.15}] $y
            } else {
                set contact [expr {$side eq "top" ? $row_y($row) + $head - 1.0 : $row_y($row) - $head + 1.0}]
                rect metal1 [expr {$x - 0.15}] $contact [expr {$x + 0.15}] $y
            }
            via via1 metal1 metal2 $x $y 0.26
        }
        foreach key [array names segment_of $number,*] {
            set net [lindex [split $key ,] 1]
            lassign $segment_of($key) low high
            set y [expr {$base($number) + $direction($number) * ($track_of($key) + 1) * $track}]
            rect metal2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
            if {[info exists spine_x($net)]} {
                set x $spine_x($net)
                rect metal3 [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]
                via via2 metal2 metal3 [expr {$x - 0.5}] $y 0.4
                via via3 metal3 metal4 [expr {$x + 0.5}] $y 0.4
                lappend reach($net) $y
            }
        }
    }
    set resistor_bottom [expr {$base(0) - ($tracks(0) + 1) * $track}]

    # Ladder rows, from R3 up to R1
    #
    # Each string is a meander of neighbouring units joined head to head in metal1, so no track carries
    # a string's inner node. R1 and R2 run the same way, which puts IN beside N1's end of R2 and N1's
    # end of R1 beside N2. Each channel carries only its rows' end nets and a VSS track, and a dummy row
    # on VSS parts R1 and R2 from R3 and the gain network.
    set bottom_up {}
    foreach {name first last count leftward side} $ladder {
        set bottom_up [linsert $bottom_up 0 [list $name $first $last $count $leftward $side]]
    }

    # The channel under R3 shares the gain network's top VSS track, so it starts one track down
    #
    # The segment nets of the trim leave each string at its unit joints on tracks of their own, ordered so
    # that no joint's stub crosses another segment's track.
    set channel_nets [list {VSS PLUS r3_t0 r3_t1 r3_t2 r3_t3} {N2 VSS} {VSS N2 r2_t3 r2_t2 r2_t1 r2_t0} {VSS N1} \
        {IN r1_t0 r1_t1 r1_t2 r1_t3 VSS}]
    set lower_edge [expr {$base(2) + ($tracks(2) - 1) * $track}]
    set index 0
    array unset ladder_row
    foreach entry $bottom_up {
        lassign $entry name first last count leftward side
        set gap [expr {max(([llength [lindex $channel_nets $index]] + 1) * $track, 2.0)}]
        set channel_low($index) $lower_edge
        set ladder_y [expr {$lower_edge + $gap + $head}]
        set slots [expr {$count > 0 ? $count + 2 * $ends : $ladder_slots}]
        set cx [expr {$axis + ($index % 2 ? 0.0 : $pitch / 2.0)}]
        set ladder_row($name) [list $ladder_y $cx $slots]
        set lower_edge [expr {$ladder_y + $head}]
        incr index
    }
    set channel_low($index) $lower_edge

    set index 0
    foreach entry $bottom_up {
        lassign $entry name first last count leftward side
        lassign $ladder_row($name) ladder_y cx slots
        set cell [master sky130_fd_pr__res_high_po_1p41 w $values(res_width) l $length nx $slots guard 1]
        place $cell $cx $ladder_y
        set half [expr {$slots * $pitch / 2.0 + 0.325}]
        set ladder_edges($name) [list [expr {$cx - $half - 0.4}] [expr {$cx + $half + 0.4}] \
            [expr {$ladder_y - $ring}] [expr {$ladder_y + $ring}]]

        # Meander: unit k enters on one side and leaves on the other, where it meets unit k + 1
        array unset real
        for {set k 1} {$k <= $count} {incr k} {
            set slot [expr {$leftward ? $ends + $k - 1 : $ends + $count - $k}]
            set real($slot) $k
            set x [expr {$cx + ($slot - ($slots - 1) / 2.0) * $pitch}]
            set exit [expr {$side eq "top" ? "bottom" : "top"}]
            if {$k == 1} { lappend pins($index,$side) [list $x $first $ladder_y $side] }
            if {$k == $count} {
                lappend pins($index,$exit) [list $x $last $ladder_y $exit]
            } else {
                set next [expr {$leftward ? $x + $pitch : $x - $pitch}]
                set y [expr {$exit eq "top" ? $ladder_y + $head - 1.0 : $ladder_y - $head + 1.0}]
                rect metal1 [expr {min($x, $next) - 0.4}] [expr {$y - 0.6}] [expr {max($x, $next) + 0.4}] [expr {$y + 0.6}]
                set joint [segment_joint $name $k $count]
                if {$joint ne ""} { lappend pins($index,$exit) [list [expr {($x + $next) / 2.0}] $joint $ladder_y $exit] }
            }
            set side $exit
        }

        # Dummies on VSS at both heads, and the guard ring tied at its top edge
        for {set slot 0} {$slot < $slots} {incr slot} {
            if {[info exists real($slot)]} continue
            set x [expr {$cx + ($slot - ($slots - 1) / 2.0) * $pitch}]
            lappend pins($index,top) [list $x VSS $ladder_y top]
            lappend pins($index,bottom) [list $x VSS $ladder_y bottom]
        }
        lappend pins($index,top) [list [expr {$cx - $half - 0.4}] VSS $ladder_y guard]
        incr index
    }

    # Channel tracks: channel n lies under ladder row n, the last one over R1
    #
    # The channel over R3 stops short of R3's trim area: its N2 track rises to the next channel at R3's
    # right end, and its VSS track at the dummy row's left end.
    set rows_drawn $index

    # Node columns of the trim switches, beside the string ends they serve
    set reach_tracks [node_columns ladder_edges [expr {[lindex $ladder_edges(R3) 1] + 1.5}]]
    set strap_right [expr {[lindex $ladder_edges(R3) 1] + 1.5}]
    set strap_left [expr {[lindex $ladder_edges(SHIELD) 0] - 1.0}]
    for {set number 0} {$number <= $rows_drawn} {incr number} {
        set channel_pins {}
        if {$number < $rows_drawn && [info exists pins($number,bottom)]} { set channel_pins $pins($number,bottom) }
        if {$number > 0 && [info exists pins([expr {$number - 1}],top)]} {
            set channel_pins [concat $channel_pins $pins([expr {$number - 1}],top)]
        }
        set low $channel_low($number)
        set nets_here [lindex $channel_nets $number]
        array unset span
        foreach pin $channel_pins {
            lassign $pin x net ladder_y side
            set t [lsearch -exact $nets_here $net]
            if {$t < 0} { error "ladder channel $number has no track for $net" }
            set y [expr {$low + ($t + 1) * $track}]
            if {$side eq "guard"} {
                set edge [expr {$ladder_y + $ring}]
                rect locali [expr {$x - 0.3}] $edge [expr {$x + 0.5}] [expr {$edge - 0.6}]
                via mcon locali metal1 $x [expr {$edge - 0.3}] 0.23
                rect metal1 [expr {$x - 0.15}] [expr {$edge - 0.3}] [expr {$x + 0.15}] $y
            } else {
                set contact [expr {$side eq "top" ? $ladder_y + $head - 1.0 : $ladder_y - $head + 1.0}]
                rect metal1 [expr {$x - 0.15}] $contact [expr {$x + 0.15}] $y
            }
            via via1 metal1 metal2 $x $y 0.26
            if {![info exists span($net)]} {
                set span($net) [list $x $x]
            } else {
                lassign $span($net) a b
                set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            }
        }
        if {$number == 1} {
            set span(N2) [list [lindex $span(N2) 0] $strap_right]
            set span(VSS) [list $strap_left [lindex $span(VSS) 1]]
        }
        if {$number == 2} { set span(VSS) [list $strap_left [lindex $span(VSS) 1]] }
        foreach {reach_number net x} $reach_tracks {
            if {$reach_number != $number || ![info exists span($net)]} continue
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
        foreach net [array names span] {
            lassign $span($net) a b
            set y [expr {$low + ([lsearch -exact $nets_here $net] + 1) * $track}]
            set track_y($number,$net) $y
            if {$number == 1} {
                rect metal2 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
            } elseif {[info exists spine_x($net)]} {
                set b $spine_x($net)
                set x $spine_x($net)
                rect metal3 [expr {$x - 0.9}] [expr {$y - 0.3}] [expr {$x + 0.9}] [expr {$y + 0.3}]
                via via2 metal2 metal3 [expr {$x - 0.5}] $y 0.4
                via via3 metal3 metal4 [expr {$x + 0.5}] $y 0.4
                lappend reach($net) $y
                rect metal2 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
            } elseif {[string match r?_t? $net]} {
                rect metal2 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
            } else {
                rect metal2 [expr {$a - 1.0}] [expr {$y - 0.3}] [expr {$a + 1.0}] [expr {$y + 0.3}]
                set port_box($net) [list [expr {$a - 1.0}] [expr {$y - 0.3}] [expr {$a + 1.0}] [expr {$y + 0.3}]]
            }
        }
    }
    set resistor_top [expr {$channel_low($rows_drawn) + ([llength [lindex $channel_nets end]] + 1) * $track}]
    foreach net {N2 VSS} x [list $strap_right $strap_left] {
        set low [expr {min($track_y(1,$net), $track_y(2,$net))}]
        set high [expr {max($track_y(1,$net), $track_y(2,$net))}]
        rect metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
        via via2 metal2 metal3 $x $low 0.4
        via via2 metal2 metal3 $x $high 0.4
    }

    # Trim areas kept clear beside the N1 ends of R1 and R2 and the N2 end of R3
    lassign $ladder_edges(R1) left right bottom top
    set trim(R1) [list [expr {$right + 3.0}] [expr {$track_y(3,N1) + 1.0}] [expr {$spine_x(VSS) - 4.0}] [expr {$track_y(4,VSS) - 1.0}]]
    lassign $ladder_edges(R2) left right bottom top
    lassign $ladder_row(SHIELD) shield_y
    set trim(R2) [list 0.0 $shield_y [expr {$left - 3.0}] $top]
    lassign $ladder_edges(R3) left right bottom top
    set trim(R3) [list [expr {$strap_right + 1.5}] [expr {$track_y(0,PLUS) + 1.0}] [expr {$spine_x(VSS) - 4.0}] [expr {$track_y(2,VSS) - 1.0}]]
    foreach name {R1 R2 R3} {
        lassign $trim($name) x1 y1 x2 y2
        puts [format "filter_network: trim area beside %s, %.1f x %.1f um at (%.1f, %.1f) to (%.1f, %.1f)" \
            $name [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
    }
    set trim_top [draw_trim trim track_y $resistor_top]

    # Capacitor groups: top plate and bottom plate
    set caps [list \
        C1 $values(units_c1) N1 VSS \
        C2 $values(units_c2) N2 OUT \
        C3 $values(units_c3) PLUS VSS]
    set groups {}
    foreach {name count top bottom} $caps {
        lappend groups $name $count
        set top_net($name) $top
        set bottom_net($name) $bottom
    }
    if {$part} {
        lappend groups C3P 1
        set top_net(C3P) $top_net(C3)
        set bottom_net(C3P) $bottom_net(C3)
    }
    set spare [expr {$inner_columns * $inner_rows - $inner}]
    if {$spare > 0} { lappend groups D $spare }
    set distances {}
    for {set k 0} {$k < $inner_columns * $inner_rows} {incr k} {
        set dx [expr {(($k % $inner_columns) - ($inner_columns - 1) / 2.0) * $cap_column}]
        set dy [expr {(($k / $inner_columns) - ($inner_rows - 1) / 2.0) * $cap_row}]
        lappend distances [expr {hypot($dx, $dy) + 1e-6 * atan2($dy, $dx)}]
    }
    set cap_slots [centroid $inner_columns $inner_rows $distances $groups]

    # MIM units: 20 um cap_mim_m3_1, bottom plate on metal3, top plate on metal4
    #
    # Extraction counts the top plate's metal4 against the bottom plate on top of the device itself, 36 fF
    # a unit at full via coverage. A 10% coverage strip down the middle leaves 6 fF.
    set coverage 10
    set unit [master sky130_fd_pr__cap_mim_m3_1 w $side_cap l $side_cap nx 1 ny 1 ccov $coverage] ;# 20 um keeps the MIM spread near 13%
    if {$part} {
        set part_side [format %.2f $values(c3_part_side)]
        set part_cell [master sky130_fd_pr__cap_mim_m3_1 w $part_side l $part_side nx 1 ny 1 ccov $coverage] ;# C3's fraction below one unit
    }
    set cap_top [expr {$resistor_bottom - 8.0}]
    set cap_left [expr {$cap_width / 2.0}]

    for {set row 0} {$row < $cap_rows} {incr row} {
        set y [expr {$cap_top - $half_cap - 0.2 - $row * $cap_row}]
        set plate_bottom [expr {$y - $half_cap - 0.2}]
        set shield_top [expr {$plate_bottom - 2.0}]
        set shield_bottom [expr {$shield_top - 3.0}]
        set out_plane [expr {$shield_top - 15.5}]
        foreach net {N1 PLUS N2} number {0 1 2} {
            set track_y($net) [expr {$shield_top - 1.5 - 7.0 * $number}]
        }
        array unset leftmost
        for {set column 0} {$column < $cap_columns} {incr column} {
            set x [expr {$cap_left + $column * $cap_column}]
            set inner_row [expr {$row - 1}]
            set inner_column [expr {$column - 1}]
            if {$inner_row < 0 || $inner_row >= $inner_rows || $inner_column < 0 || $inner_column >= $inner_columns} {
                set name D
            } else {
                set name [lindex $cap_slots [expr {$inner_row * $inner_columns + $inner_column}]]
            }
            if {$name eq "C3P"} {
                place $part_cell $x $y
                set plate [expr {$part_side / 2.0}]
            } else {
                place $unit $x $y
                set plate $half_cap
            }
            set tab_x [expr {$x - 0.73}]
            set stub_x [expr {$plate > 6.0 ? $x + 4.0 : $tab_x}]

            # Dummy: top plate joined to the bottom plate strip, both on VSS
            if {$name eq "D"} {
                rect metal4 [expr {$x - 0.73}] [expr {$y - 2.0}] [expr {$x + $half_cap + 0.91}] [expr {$y + 2.0}]
                set bottom VSS
            } else {
                set net $top_net($name)
                set bottom $bottom_net($name)
                if {![info exists leftmost($net)]} { set leftmost($net) $tab_x }

                # Top plate: a metal4 tab down to its track, since the plate itself is full of via3
                rect metal4 [expr {$tab_x - 0.8}] [expr {$y - $plate + 0.5}] [expr {$tab_x + 0.8}] $track_y($net)
                via via4 metal4 metal5 $tab_x $track_y($net) 1.2
            }

            # Bottom plate down to the VSS shield, or under it to the OUT plane
            set edge [expr {$y - $plate - 0.1}]
            if {$bottom eq "VSS"} {
                rect metal3 [expr {$stub_x - 1.0}] $edge [expr {$stub_x + 1.0}] $shield_top
            } else {
                if {![info exists leftmost(BOTTOM_$bottom)]} { set leftmost(BOTTOM_$bottom) $stub_x }
                rect metal3 [expr {$stub_x - 1.0}] $edge [expr {$stub_x + 1.0}] [expr {$plate_bottom - 1.4}]
                via via2 metal2 metal3 $stub_x [expr {$plate_bottom - 0.95}] 0.6 0.5
                rect metal2 [expr {$stub_x - 0.4}] [expr {$plate_bottom - 0.95}] [expr {$stub_x + 0.4}] $out_plane
                via via2 metal2 metal3 $stub_x $out_plane 0.6
            }
        }

        # VSS shield under the N1 and PLUS tracks, OUT plane under the N2 track
        #
        # Wiring capacitance from N1 and PLUS to VSS only adds to C1 and C3, and from N2 to OUT only adds to C2.
        set left [expr {$cap_left - $cap_width / 2.0}]
        rect metal3 $left $shield_bottom [expr {$spine_x(VSS) + 0.9}] $shield_top
        via via3 metal3 metal4 $spine_x(VSS) [expr {($shield_top + $shield_bottom) / 2.0}] 1.2
        lappend reach(VSS) $shield_bottom
        if {[info exists leftmost(BOTTOM_OUT)] || [info exists leftmost(N2)]} {
            rect metal3 $left [expr {$out_plane - 3.0}] [expr {$spine_x(OUT) + 0.9}] [expr {$out_plane + 3.0}]
            via via3 metal3 metal4 $spine_x(OUT) $out_plane 1.2
            lappend reach(OUT) [expr {$out_plane - 3.0}]
        }
        foreach net {N1 N2 PLUS} {
            if {![info exists leftmost($net)]} continue
            rect metal5 [expr {$leftmost($net) - 0.8}] [expr {$track_y($net) - 0.8}] [expr {$spine_x($net) + 0.9}] [expr {$track_y($net) + 0.8}]
            via via4 metal4 metal5 $spine_x($net) $track_y($net) 1.2
            lappend reach($net) [expr {$track_y($net) - 0.8}]
        }
    }
    set cap_bottom [expr {$cap_top - $cap_rows * $cap_row}]

    # Gain network diode under the capacitors, its straps out to the VSS and FOOT spines
    set diode_bottom [draw_diode [expr {$cap_right / 2.0}] [expr {$cap_bottom - 6.0}] reach]

    # Spines only as long as their connections, and port labels on them, staggered to stay readable
    set step 0
    foreach net $nets {
        set x $spine_x($net)
        set label_top [expr {$resistor_top - 10.0 * $step}]
        if {[info exists ::bus_top($net)]} { lappend reach($net) $::bus_top($net) }
        set low [expr {min([tcl::mathfunc::min {*}$reach($net)] - 0.6, $label_top - 2.0)}]
        set high [expr {max([tcl::mathfunc::max {*}$reach($net)] + 0.6, $label_top)}]
        rect metal4 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
        if {$net eq "FOOT"} {
            box values [grid [expr {$x - 1.0}]]um [grid [expr {$label_top - 2.0}]]um [grid [expr {$x + 1.0}]]um [grid $label_top]um
            label $net center metal4
            incr step
        } elseif {$net ni {N1 N2}} {
            box values [grid [expr {$x - 1.0}]]um [grid [expr {$label_top - 2.0}]]um [grid [expr {$x + 1.0}]]um [grid $label_top]um
            label $net center metal4
            port make
            incr step
        }
    }

    # IN is labelled at R1's own end, so no IN wire runs beside the other nets
    lassign $port_box(IN) x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label IN center metal2
    port make

    set width [expr {$spine_x([lindex $nets end]) + 1.0}]
    set height [expr {max($resistor_top, $trim_top) - $diode_bottom}]
    puts "filter_network: ladder in rows of [expr {$ladder_units + 2 * $ends}] and [expr {$values(units_r) + 2 * $ends}] units beside a dummy row, gain network $units units in 2 rows of $columns, capacitors $cap_columns x $cap_rows with the dummy ring, diode of $values(diode_nf) fingers under them"
    puts [format "filter_network: %.1f x %.1f um" $width $height]
}

# Build the cell
if {![file readable $values_file]} {
    puts stderr "filter_network: $values_file is missing; run sizing first"
    exit 1
}
source $values_file
foreach key {units_r units_source units_rg_top units_rg_bottom units_rf strings_rf res_width res_unit_length mim_side units_c1
        units_c2 units_c3 trim_bits trim_lsb switch_wn switch_nfn switch_wp switch_nfp diode_w diode_l diode_nf} {
    if {![info exists values($key)]} {
        puts stderr "filter_network: $values_file has no $key"
        exit 1
    }
}
if {![info exists values(c3_part_side)]} { set values(c3_part_side) 0 }
set trim_bits $values(trim_bits)
set bank_gap 3.0

drc off
load filter_network -silent
if {[catch draw message]} {
    puts stderr "filter_network: $message"
    puts stderr $::errorInfo
    exit 1
}
file mkdir [file dirname $output]
gds write $output
puts "filter_network: wrote $output"
exit 0
