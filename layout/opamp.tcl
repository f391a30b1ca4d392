# Op-amp layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out

# MOS rows above the sinks, bottom to top: name, kit device, finger width and length (um), then units.
# A unit is: name, fingers, source, drain, gate, gate side (top or bottom). A dummy ties
# every terminal to its drain net.
set other_rows {
    bias_filter nfet_01v8_lvt 20 20 {
        {MCF 1 VSS VSS ib_filtered top} {MCF 1 VSS VSS ib_filtered top} {MCF 1 VSS VSS ib_filtered top}
    }
    pair_low nfet_01v8_lvt 25 2 {
        {dummy 1 VSS VSS VSS bottom}
        {M2 10 tail first INP bottom} {M1 10 tail mirror INN top}
        {dummy 1 VSS VSS VSS bottom}
    }
    pair_high nfet_01v8_lvt 25 2 {
        {dummy 1 VSS VSS VSS bottom}
        {M1 10 tail mirror INN top} {M2 10 tail first INP bottom}
        {dummy 1 VSS VSS VSS bottom}
    }
    mirror pfet_01v8_lvt 8 4 {
        {dummy 1 VDD VDD VDD bottom}
        {M3 4 m3_source mirror mirror top} {M4 4 m4_source first mirror top}
        {M4 4 m4_source first mirror top} {M3 4 m3_source mirror mirror top}
        {M4 4 m4_source first mirror top} {M3 4 m3_source mirror mirror top}
        {M3 4 m3_source mirror mirror top} {M4 4 m4_source first mirror top}
        {dummy 1 VDD VDD VDD bottom}
    }
    output pfet_01v8_lvt 4 1 {
        {dummy 1 VDD VDD VDD bottom}
        {M6 3 VDD OUT first top}
        {dummy 1 VDD VDD VDD bottom}
    }
}

# Sink units of the tail MT and the output sink M7, from one diode MB: counts of 4/8 um units
set sink_counts {MT 21 M7 12}

# Interleave the sink units over two rows, two fingers a cell, the diode in the first row's middle
proc sink_rows {counts} {
    array set cells {}
    dict for {id count} $counts {
        set drain [dict get {MT tail M7 OUT} $id]
        set pairs [expr {$count/2}]
        for {set k 0} {$k < $pairs} {incr k} { lappend cells($id) [list $id 2 VSS $drain ib_filtered top] }
        if {$count % 2} { lappend cells($id) [list $id 1 VSS $drain ib_filtered top] }
    }
    # spread the smaller group evenly through the larger one
    set order {}
    set total [expr {[llength $cells(MT)] + [llength $cells(M7)]}]
    set taken 0
    for {set k 0} {$k < $total} {incr k} {
        if {$taken < [llength $cells(M7)] && ($k + 0.5)*[llength $cells(M7)]/$total >= $taken + 0.5 - 1e-9} {
            lappend order [lindex $cells(M7) $taken]
            incr taken
        } else {
            lappend order [lindex $cells(MT) [expr {$k - $taken}]]
        }
    }
    set half [expr {($total + 1)/2}]
    set low [lrange $order 0 [expr {$half - 1}]]
    set middle [expr {[llength $low]/2}]
    set low [linsert $low $middle {MB 1 VSS IB IB bottom}]
    set dummy {dummy 1 VSS VSS VSS bottom}
    list [concat [list $dummy] $low [list $dummy]] [concat [list $dummy] [lrange $order $half end] [list $dummy]]
}
lassign [sink_rows $sink_counts] low high
set rows [concat [list sinks_low nfet_01v8 4 8 $low sinks_high nfet_01v8 4 8 $high] $other_rows]

# Resistors of res_high_po_0p35, left to right: name, length (um), top net, bottom net; the
# bias filter is a chain of equal devices joined alternately at their top and bottom ends
set resistors {
    RZ 60 first zero
    RS3 26 m3_source VDD
    RS4 26 m4_source VDD
}
set chain_count 18
for {set k 1} {$k <= $chain_count} {incr k} {
    set low [expr {$k == 1 ? "IB" : "chain_[expr {$k - 1}]"}]
    set high [expr {$k == $chain_count ? "ib_filtered" : "chain_$k"}]
    if {$k % 2} {
        lappend resistors RF$k 100 $high $low
    } else {
        lappend resistors RF$k 100 $low $high
    }
}

# Compensation capacitor: MIM units and their side (um), top plate on zero, bottom on OUT
set cc_units 2
set cc_side 28

# Metal3 tracks, left to right, beside the rows; ports are labelled at their top ends
set tracks {VSS IB ib_filtered tail INN INP mirror m3_source m4_source first zero VDD OUT}
set ports {VDD VSS INP INN OUT IB}
set track_pitch 1.2
set row_gap 3.0

# Generator geometry with contacts on both ends, from the device centre (um): stripe pitch
# beyond the length, then gate pad and guard-ring metal centre above the diffusion edge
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

# Metal2 strap along y from x1 to x2
proc strap {y x1 x2} { rect m2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}] }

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

# Straps that run on to a track: net, y, where they leave the device area
set straps {}
proc note_strap {net y x} { lappend ::straps [list $net $y $x] }

# Draw one MOS row with its bottom at y0; returns its bottom, top and right edge
proc row {name cell w l units y0} {
    global pitch_extra geometry
    lassign [dict get $geometry [string range $cell 0 3]] pad_offset ring_offset
    set x 0.0
    set pitch [expr {$l + $pitch_extra}]
    set index 0
    set placed {}
    foreach unit $units {
        lassign $unit id nf source drain gate side
        set box [place $cell ${name}_$index $x $y0 [list w $w l $l nf $nf guard 1 viagt 100 viagb 100]]
        lassign $box x1 y1 x2 y2
        lappend placed [list $id $nf $source $drain $gate $side [expr {($x1 + $x2)/2.0}] [expr {($y1 + $y2)/2.0}]]
        set x $x2
        set top $y2
        set bottom $y1
        incr index
    }
    set cy [lindex $placed 0 7]
    set xmax $x

    # stripes: even ones on the source, odd ones on the drain
    set stripes {}
    foreach unit $placed {
        lassign $unit id nf source drain gate side cx
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 || $id eq "dummy" ? $drain : $source}]
            lappend stripes [list $net [expr {$cx + ($k - $nf/2.0)*$pitch}]]
        }
    }

    # one metal2 strap for each source-drain net, inside the diffusion
    set nets {}
    foreach stripe $stripes {
        if {[lindex $stripe 0] ni $nets} { lappend nets [lindex $stripe 0] }
    }
    set count [llength $nets]
    set span [expr {$w - 0.8}]
    if {$count > 1 && ($span - 0.32)/($count - 1) < 0.5} { error "row $name: $count straps do not fit in $w um" }
    set slot 0
    foreach net $nets {
        set y [expr {$count == 1 ? $cy : $cy - $span/2.0 + 0.16 + $slot*($span - 0.32)/($count - 1)}]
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
        set sign [expr {$side eq "top" ? 1 : -1}]
        set pad [expr {$cy + $sign*($w/2.0 + $pad_offset)}]
        set gates {}
        foreach unit $placed {
            lassign $unit id nf source drain gate uside cx
            if {$uside ne $side} { continue }
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$cx + ($k + 0.5 - $nf/2.0)*$pitch}]
                if {$id eq "dummy"} {
                    # tie the dummy's gate to its first stripe
                    set sx [expr {$cx - $nf/2.0*$pitch}]
                    set edge [expr {$cy + $sign*$w/2.0}]
                    rect m1 [expr {$sx - 0.115}] [expr {min($pad, $edge) - 0.2}] $gx [expr {max($pad, $edge) + 0.2}]
                    continue
                }
                square via1 $gx $pad 0.16
                dict lappend gates $gate $gx
            }
        }
        dict for {net xs} $gates {
            strap $pad [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $xmax
            note_strap $net $pad $xmax
        }
    }

    # guard rings to the well net along the top side, one via on each unit's ring
    set well [expr {[string match nfet* $cell] ? "VSS" : "VDD"}]
    set ring [expr {$cy + $w/2.0 + $ring_offset}]
    foreach unit $placed { square via1 [lindex $unit 6] $ring 0.16 }
    strap $ring [expr {[lindex $placed 0 6] - 0.16}] $xmax
    note_strap $well $ring $xmax
    list $bottom $top $xmax
}

# Metal2 straps in a band of slots: each interval takes the lowest slot free over its span
proc band {intervals y0 step} {
    set taken {}
    set result {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net x1 x2
        set slot 0
        while {1} {
            set clear 1
            foreach used $taken {
                lassign $used s a b
                if {$s == $slot && $x1 < $b + 0.6 && $a < $x2 + 0.6} { set clear 0 }
            }
            if {$clear} { break }
            incr slot
        }
        lappend taken [list $slot $x1 $x2]
        lappend result [list $net [expr {$y0 + $slot*$step}] $x1 $x2]
    }
    return $result
}

# Resistors side by side with their bottom at y0; each terminal rises (or falls) on metal1
# into a band of metal2 straps. Returns the group's top edge.
proc resistor_group {list x0 y0 right} {
    set x $x0
    set ends {}
    set tallest 0.0
    foreach {name l top bottom} $list { set tallest [expr {max($tallest, $l)}] }
    set middle [expr {$y0 + 6.0 + $tallest/2.0}]
    foreach {name l top bottom} $list {
        lassign [place res_high_po_0p35 $name $x [expr {$middle - $l/2.0 - 1.5}] [list l $l guard 0]] x1 y1 x2 y2
        set cx [expr {($x1 + $x2)/2.0}]
        set cy [expr {($y1 + $y2)/2.0}]
        lappend ends [list $top $cx [expr {$cy + $l/2.0 + 1.0}] 1] [list $bottom $cx [expr {$cy - $l/2.0 - 1.0}] -1]
        set x [expr {$x2 + 1.5}]
    }
    set upper [expr {$middle + $tallest/2.0 + 2.5}]
    set lower [expr {$middle - $tallest/2.0 - 2.5}]

    # intervals of each net on each side; a net with a track runs to the right edge
    foreach side {1 -1} {
        set spans {}
        foreach end $ends {
            lassign $end net cx y s
            if {$s != $side} { continue }
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
            } else {
                dict set spans $net [list $cx $cx]
            }
        }
        set intervals {}
        dict for {net span} $spans {
            lassign $span a b
            if {$net in $::tracks} { set b $right }
            lappend intervals [list $net [expr {$a - 0.16}] [expr {$b + 0.16}]]
        }
        set y0 [expr {$side > 0 ? $upper : $lower}]
        foreach item [band $intervals $y0 [expr {$side*0.6}]] {
            lassign $item net y a b
            strap $y $a $b
            if {$net in $::tracks} { note_strap $net $y $b }
            foreach end $ends {
                lassign $end enet cx ey s
                if {$s != $side || $enet ne $net} { continue }
                rect m1 [expr {$cx - 0.125}] [expr {min($ey, $y) - 0.2}] [expr {$cx + 0.125}] [expr {max($ey, $y) + 0.2}]
                square via1 $cx $y 0.16
            }
        }
    }
    return [expr {$middle + $tallest/2.0 + 2.5 + 8*0.6}]
}

# Start the cell
cellname rename (UNNAMED) opamp
load opamp
snap internal

set y 0.0
set right 0.0
foreach {name cell w l units} $rows {
    lassign [row $name $cell $w $l $units $y] bottom top xmax
    puts "opamp: row $name from [format %.2f $bottom] to [format %.2f $top] um, [format %.2f $xmax] um wide"
    set y [expr {$top + $row_gap}]
    set right [expr {max($right, $xmax)}]
}

# Resistors above the rows, their straps out to the same right edge
set y [expr {$y + 6*0.6 + 2.0}]
set y [resistor_group $resistors 0.0 $y $right]
puts "opamp: resistors end at [format %.2f $y] um"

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
    strap $y $x [expr {$tx + 0.3}]
    square via2 $tx $y 0.16
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# Compensation: CC units right of the tracks, bottom plates joined to the output track on
# metal3, top plates joined on metal4 and brought down to the zero track
set track_end [expr {$x0 + ([llength $tracks] - 1)*$track_pitch}]
set cc_x [expr {$track_end + 3.0}]
lassign [dict get $spans OUT] out_low out_high
set cc_y $out_low
set zero_x [dict get $track_x zero]
for {set k 0} {$k < $cc_units} {incr k} {
    lassign [place cap_mim_m3_1 CC_$k $cc_x [expr {$cc_y + $k*($cc_side + 4.0)}] [list w $cc_side l $cc_side]] cx1 cy1 cx2 cy2
    set ccy [expr {($cy1 + $cy2)/2.0}]
    set ccx [expr {($cx1 + $cx2)/2.0}]
    rect m3 [expr {[dict get $track_x OUT] - 0.2}] [expr {$ccy - 1.0}] [expr {$cx1 + 0.3}] [expr {$ccy + 1.0}]
    set top_y [expr {$cy2 + 1.5}]
    rect m4 [expr {$ccx - 1.0}] [expr {$ccy}] [expr {$ccx + 1.0}] [expr {$top_y + 0.5}]
    rect m4 [expr {$zero_x - 0.3}] [expr {$top_y - 0.5}] [expr {$ccx + 1.0}] [expr {$top_y + 0.5}]
    square via3 $zero_x $top_y 0.2
    square m3 $zero_x $top_y 0.3
    lassign [dict get $spans zero] low high
    dict set spans zero [list [expr {min($low, $top_y)}] [expr {max($high, $top_y)}]]
    lassign [dict get $spans OUT] low high
    dict set spans OUT [list [expr {min($low, $ccy)}] [expr {max($high, $ccy)}]]
}

# Tracks and ports
set port_top 0.0
dict for {net span} $spans { set port_top [expr {max($port_top, [lindex $span 1])}] }
set port_top [expr {$port_top + 3.0}]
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
lassign [box values] x1 y1 x2 y2
set scale [expr {[cif scale out]*1.0}]
puts [format "opamp: %.1f x %.1f um" [expr {($x2 - $x1)*$scale}] [expr {($y2 - $y1)*$scale}]]
gds write [file join $out opamp.gds]
puts "opamp: wrote [file join $out opamp.gds]"
quit -noprompt
