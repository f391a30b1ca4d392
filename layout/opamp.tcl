# Op-amp layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# Device rows, bottom to top: kind, finger width and length (um), source net, then units.
# A unit is: name, fingers, drain net, gate net, gate side (top or bottom). A dummy has
# every terminal on the row's source net.
set rows {
    sinks_low nfet_01v8 4 8 VSS {
        {dummy 1 VSS VSS bottom}
        {MT 2 tail IB top} {M7 2 OUT IB top} {MT 2 tail IB top} {M7 2 OUT IB top}
        {MT 2 tail IB top} {M7 2 OUT IB top} {MT 2 tail IB top}
        {dummy 1 VSS VSS bottom}
    }
    sinks_high nfet_01v8 4 8 VSS {
        {dummy 1 VSS VSS bottom}
        {MT 2 tail IB top} {M7 2 OUT IB top} {MT 2 tail IB top} {MB 1 IB IB top}
        {M7 2 OUT IB top} {MT 2 tail IB top} {M7 2 OUT IB top} {MT 2 tail IB top}
        {dummy 1 VSS VSS bottom}
    }
    pair_low nfet_01v8_lvt 25 2 tail {
        {dummy 1 VSS VSS bottom}
        {M2 10 first INP bottom} {M1 10 mirror INN top}
        {dummy 1 VSS VSS bottom}
    }
    pair_high nfet_01v8_lvt 25 2 tail {
        {dummy 1 VSS VSS bottom}
        {M1 10 mirror INN top} {M2 10 first INP bottom}
        {dummy 1 VSS VSS bottom}
    }
    mirror pfet_01v8_lvt 4 4 VDD {
        {dummy 1 VDD VDD bottom}
        {M3 1 mirror mirror top} {M4 1 first mirror top} {M4 1 first mirror top} {M3 1 mirror mirror top}
        {M3 1 mirror mirror top} {M4 1 first mirror top} {M4 1 first mirror top} {M3 1 mirror mirror top}
        {dummy 1 VDD VDD bottom}
    }
    output pfet_01v8_lvt 4 1 VDD {
        {dummy 1 VDD VDD bottom}
        {M6 4 OUT first top}
        {dummy 1 VDD VDD bottom}
    }
}

# Routing tracks on metal3, left to right, beside the rows
set tracks {VSS IB tail INN INP mirror first VDD OUT}
set track_pitch 1.2
set row_gap 3.0

# Geometry of the kit's MOS generator with contacts on both ends: stripe pitch beyond the
# length, then gate pad centre and guard-ring metal centre above the diffusion edge (um)
set pitch_extra 0.29
set geometry {nfet {0.275 0.785} pfet {0.32 0.83}}

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a kit device with its lower-left corner at x y; return its bounding box in um
proc place {cell name x y arguments} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$arguments
    select cell $name
    set scale [expr {[cif scale out]*1.0}]

    # the generator puts the well's halo at the point; shift the cell so its box starts there
    lassign [box values] x1 y1
    set dx [expr {$x - $x1*$scale}]
    set dy [expr {$y - $y1*$scale}]
    if {$dx > 0} { move e [um $dx] }
    if {$dy > 0} { move n [um $dy] }
    set result {}
    foreach value [box values] { lappend result [expr {$value*$scale}] }
    select clear
    return $result
}

# Metal2 strap along y from x1 to x2
proc strap {y x1 x2} { rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }

set straps {}
proc note_strap {net y x} { lappend ::straps [list $net $y $x] }

# Draw one row; returns its top edge
proc row {name cell w l source units y0} {
    global pitch_extra geometry
    lassign [dict get $geometry [string range $cell 0 3]] pad_offset ring_offset
    set x 0.0
    set pitch [expr {$l + $pitch_extra}]
    set index 0
    set placed {}
    foreach unit $units {
        lassign $unit id nf drain gate side
        set box [place $cell ${name}_$index $x $y0 [list w $w l $l nf $nf guard 1 viagt 100 viagb 100]]
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2)/2.0}]
        set cy [expr {($y1 + $y2)/2.0}]
        lappend placed [list $id $nf $drain $gate $side $cx $cy]
        set x $x2
        set top $y2
        set bottom $y1
        incr index
    }

    # nets of the stripes: even stripes on the source, odd on the drain
    set stripes {}
    foreach unit $placed {
        lassign $unit id nf drain gate side cx cy
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + ($k - $nf/2.0)*$pitch}]
            lappend stripes [list [expr {$k % 2 || $id eq "dummy" ? $drain : $source}] $sx]
        }
    }

    # one metal2 strap for each source-drain net, inside the diffusion
    set nets {}
    foreach stripe $stripes { if {[lsearch -exact $nets [lindex $stripe 0]] < 0} { lappend nets [lindex $stripe 0] } }
    set count [llength $nets]
    set span [expr {$w - 0.8}]
    if {$count*0.6 > $span + 0.3} { error "row $name: $count straps do not fit in $w um" }
    set cy [lindex $placed 0 6]
    set slot 0
    set xmax $x
    foreach net $nets {
        set y [expr {$cy - $span/2.0 + 0.16 + $slot*($span - 0.32)/max(1, $count - 1)}]
        if {$count == 1} { set y $cy }
        set first {}
        foreach stripe $stripes {
            lassign $stripe stripe_net sx
            if {$stripe_net ne $net} { continue }
            square via1 $sx $y 0.16
            if {$first eq {}} { set first $sx }
        }
        strap $y [expr {$first - 0.16}] $xmax
        note_strap $net $y $xmax
        incr slot
    }

    # gates: a via in the middle of each finger's pad, a metal2 strap for each net and side
    foreach side {top bottom} {
        set gates {}
        foreach unit $placed {
            lassign $unit id nf drain gate uside cx ucy
            if {$uside ne $side} { continue }
            set pad [expr {$side eq "top" ? $ucy + $w/2.0 + $pad_offset : $ucy - $w/2.0 - $pad_offset}]
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$cx + ($k + 0.5 - $nf/2.0)*$pitch}]
                if {$id eq "dummy"} {
                    # tie the dummy's gate to its first stripe, its own net
                    set sx [expr {$cx - $nf/2.0*$pitch}]
                    set edge [expr {$side eq "top" ? $ucy + $w/2.0 : $ucy - $w/2.0}]
                    rect m1 [expr {$sx - 0.115}] [expr {min($pad, $edge) - 0.2}] [expr {$gx}] [expr {max($pad, $edge) + 0.2}]
                    continue
                }
                square via1 $gx $pad 0.16
                dict lappend gates $gate $gx
            }
        }
        dict for {net xs} $gates {
            set pad [expr {$side eq "top" ? $cy + $w/2.0 + $pad_offset : $cy - $w/2.0 - $pad_offset}]
            strap $pad [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $xmax
            note_strap $net $pad $xmax
        }
    }

    # guard rings to the well net along the top side, one via on each unit's ring
    set well [expr {[string match nfet* $cell] ? "VSS" : "VDD"}]
    set ring [expr {$cy + $w/2.0 + $ring_offset}]
    foreach unit $placed { square via1 [lindex $unit 5] $ring 0.16 }
    strap $ring [expr {[lindex $placed 0 5] - 0.16}] $xmax
    note_strap $well $ring $xmax
    list $bottom $top $xmax
}

# Start the cell
cellname rename (UNNAMED) opamp
load opamp
snap internal

set y 0.0
set right 0.0
foreach {name cell w l source units} $rows {
    lassign [row $name $cell $w $l $source $units $y] bottom top xmax
    set well [expr {[string match nfet* $cell] ? "VSS" : "VDD"}]
    puts "opamp: row $name from [format %.2f $bottom] to [format %.2f $top] um, [format %.2f $xmax] um wide"
    set y [expr {$top + $row_gap}]
    set right [expr {max($right, $xmax)}]
}
puts "opamp: rows end at [format %.2f $right] um"

# Tracks: each strap runs on to its net's track and drops a via there
set x0 [expr {$right + 2.0}]
set index 0
foreach net $tracks {
    dict set track_x $net [expr {$x0 + $index*$track_pitch}]
    incr index
}
set spans {}
foreach item $straps {
    lassign $item net y x
    if {![dict exists $track_x $net]} { error "no track for net $net" }
    set tx [dict get $track_x $net]
    strap $y $x [expr {$tx + 0.2}]
    square via2 $tx $y 0.16
    rect m2 [expr {$tx - 0.3}] [expr {$y - 0.16}] [expr {$tx + 0.3}] [expr {$y + 0.16}]
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# Compensation: RZ beside the tracks, then CC, whose bottom plate sits on the output
set track_end [expr {$x0 + ([llength $tracks] - 1)*$track_pitch}]
set middle [expr {([lindex [dict get $spans tail] 0] + [lindex [dict get $spans first] 1])/2.0}]
lassign [place res_high_po_0p35 RZ [expr {$track_end + 2.0}] [expr {$middle - 19.0}] {l 32 guard 1}] rx1 ry1 rx2 ry2
set rz_x [expr {($rx1 + $rx2)/2.0}]
set rz_y [expr {($ry1 + $ry2)/2.0}]
set rz_top [expr {$rz_y + 17.0}]
set rz_bottom [expr {$rz_y - 17.0}]

# RZ to the first stage's output
square via1 $rz_x $rz_top 0.16
square m3 [dict get $track_x first] $rz_top 0.3
strap $rz_top [expr {[dict get $track_x first] - 0.3}] [expr {$rz_x + 0.16}]
square via2 [dict get $track_x first] $rz_top 0.16
set spans [dict replace $spans first [list [expr {min([lindex [dict get $spans first] 0], $rz_top)}] [expr {max([lindex [dict get $spans first] 1], $rz_top)}]]]

set cc_units 2
set cc_side 25.5
set cc_x [expr {$rx2 + 2.0}]
set cc_y [expr {$middle - $cc_units*($cc_side + 2.0)/2.0}]
for {set k 0} {$k < $cc_units} {incr k} {
    lassign [place cap_mim_m3_1 CC_$k $cc_x [expr {$cc_y + $k*($cc_side + 3.0)}] [list w $cc_side l $cc_side]] cx1 cy1 cx2 cy2
    set ccx [expr {($cx1 + $cx2)/2.0}]
    set ccy [expr {($cy1 + $cy2)/2.0}]
    # bottom plate to the output track on metal3
    rect m3 [expr {[dict get $track_x OUT] - 0.2}] [expr {$ccy - 1.0}] [expr {$cx1 + 0.3}] [expr {$ccy + 1.0}]
    # top plate to the nulling resistor on metal4
    set stack_y [expr {$rz_bottom}]
    rect m4 [expr {$rz_x - 0.3}] [expr {$ccy - 1.0}] [expr {$ccx}] [expr {$ccy + 1.0}]
    rect m4 [expr {$rz_x - 0.3}] [expr {min($ccy - 1.0, $stack_y - 0.3)}] [expr {$rz_x + 0.3}] [expr {max($ccy + 1.0, $stack_y + 0.3)}]
}
square via1 $rz_x $rz_bottom 0.16
square m2 $rz_x $rz_bottom 0.3
square via2 $rz_x $rz_bottom 0.16
square via3 $rz_x $rz_bottom 0.2
rect m3 [expr {$rz_x - 0.3}] [expr {$rz_bottom - 0.3}] [expr {$rz_x + 0.3}] [expr {$rz_bottom + 0.3}]
set spans [dict replace $spans OUT [list [expr {min([lindex [dict get $spans OUT] 0], $cc_y)}] [lindex [dict get $spans OUT] 1]]]

# Tracks and ports
set port_top 0.0
dict for {net span} $spans { set port_top [expr {max($port_top, [lindex $span 1])}] }
set port_top [expr {$port_top + 3.0}]
set ports {VDD VSS INP INN OUT IB}
foreach net $tracks {
    set tx [dict get $track_x $net]
    lassign [dict get $spans $net] low high
    if {$net in $ports} { set high $port_top }
    rect m3 [expr {$tx - 0.2}] [expr {$low - 0.3}] [expr {$tx + 0.2}] [expr {$high + 0.3}]
    if {$net in $ports} {
        box [um [expr {$tx - 0.2}]] [um [expr {$port_top - 0.5}]] [um [expr {$tx + 0.2}]] [um [expr {$port_top + 0.3}]]
        label $net c m3
        port make
    }
}

select top cell
puts "opamp: [box values] (internal units)"
gds write [file join $out opamp.gds]
puts "opamp: wrote [file join $out opamp.gds]"
