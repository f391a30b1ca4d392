# Class-4 Sallen-Key ladder sizing

namespace eval filter {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979

    # 0.5 dB Chebyshev, third order, ripple edge at 1 rad/s
    variable cheby {0.7157 1.5349 1.2529 1.0}
}

# Complex helpers
proc filter::cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc filter::csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc filter::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc filter::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br+$bi*$bi}]
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc filter::cabs2 {a} { expr {[lindex $a 0]**2+[lindex $a 1]**2} }

proc filter::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set t1 [cmul $a [csub [cmul $e $i] [cmul $f $h]]]
    set t2 [cmul $b [csub [cmul $d $i] [cmul $f $g]]]
    set t3 [cmul $c [csub [cmul $d $h] [cmul $e $g]]]
    cadd [csub $t1 $t2] $t3
}

# Solve m x = rhs by Cramer's rule
proc filter::solve3 {m rhs} {
    set d [det3 $m]
    set x {}
    foreach col {0 1 2} {
        set mc {}
        foreach row $m value $rhs {
            lappend mc [lreplace $row $col $col $value]
        }
        lappend x [cdiv [det3 $mc] $d]
    }
    return $x
}

# Denominator coefficients a0..a3 of vin/v3 for equal R, from tau = R*C
proc filter::coefficients {tau1 tau2 tau3 beta} {
    list 1.0 \
        [expr {$tau1 + 2.0*$tau2*(1.0-$beta) + 3.0*$tau3}] \
        [expr {2.0*$tau2*$tau3 + $tau1*$tau2*(1.0-$beta) + 2.0*$tau1*$tau3}] \
        [expr {$tau1*$tau2*$tau3}]
}

# Targets b1..b3 of the normalised denominator for a ripple edge in Hz
proc filter::targets {edge_hz} {
    variable cheby
    variable pi
    set wp [expr {2.0*$pi*$edge_hz}]
    lassign $cheby c0 c1 c2 c3
    list [expr {$c1/$c0/$wp}] [expr {$c2/$c0/$wp**2}] [expr {$c3/$c0/$wp**3}]
}

# Equal-R solution for a chosen tau1 = 1/w0; empty where none exists
proc filter::solve_at {tau1 edge_hz ctot} {
    lassign [targets $edge_hz] b1 b2 b3
    set tau3 [expr {2.0*($b2 - 2.0*$b3/$tau1)/$tau1 - $b1 + $tau1}]
    if {$tau3 <= 0} { return {} }
    set tau2 [expr {$b3/($tau1*$tau3)}]
    set beta [expr {1.0 - ($b1 - $tau1 - 3.0*$tau3)/(2.0*$tau2)}]
    set r [expr {($tau1 + $tau2 + $tau3)/$ctot}]
    dict create r $r c1 [expr {$tau1/$r}] c2 [expr {$tau2/$r}] c3 [expr {$tau3/$r}] \
        beta $beta w0 [expr {1.0/$tau1}] rtot [expr {3.0*$r}]
}

# Sweep w0 (rad/s) over a log grid; keep solutions with beta >= 1
proc filter::sweep {edge_hz ctot {points 400}} {
    variable pi
    set wp [expr {2.0*$pi*$edge_hz}]
    set rows {}
    for {set k 0} {$k < $points} {incr k} {
        set w0 [expr {$wp*0.05*10.0**(2.0*$k/($points-1))}]
        set s [solve_at [expr {1.0/$w0}] $edge_hz $ctot]
        if {$s eq {} || [dict get $s beta] < 1.0} { continue }
        lappend rows $s
    }
    return $rows
}

# Minimum of R_TOT, refined by golden-section search around the best grid point
proc filter::optimum {edge_hz ctot} {
    set rows [sweep $edge_hz $ctot]
    if {![llength $rows]} { error "no solution with beta >= 1" }
    set best [lindex [lsort -real -index end [lmap s $rows {list $s [dict get $s rtot]}]] 0 0]
    set index [lsearch -exact $rows $best]
    set lo [dict get [lindex $rows [expr {max($index-1,0)}]] w0]
    set hi [dict get [lindex $rows [expr {min($index+1,[llength $rows]-1)}]] w0]
    set g [expr {(sqrt(5.0)-1.0)/2.0}]
    for {set k 0} {$k < 80} {incr k} {
        set a [expr {$hi - $g*($hi-$lo)}]
        set b [expr {$lo + $g*($hi-$lo)}]
        set sa [solve_at [expr {1.0/$a}] $edge_hz $ctot]
        set sb [solve_at [expr {1.0/$b}] $edge_hz $ctot]
        if {[dict get $sa rtot] < [dict get $sb rtot]} { set hi $b } else { set lo $a }
    }
    solve_at [expr {2.0/($lo+$hi)}] $edge_hz $ctot
}

# Node matrix of the ladder with an ideal amplifier of gain beta. Optional wiring: c20 from
# node 2 to ground, and c12, c13, c23 between the nodes.
proc filter::matrix {p w} {
    set p [dict merge {c20 0.0 c12 0.0 c13 0.0 c23 0.0} $p]
    dict with p {}
    set g1 [expr {1.0/$r1}]
    set g2 [expr {1.0/$r2}]
    set g3 [expr {1.0/$r3}]
    list \
        [list [list [expr {$g1+$g2}] [expr {$w*($c1 + $c12 + $c13)}]] \
              [list [expr {-$g2}] [expr {-$w*$c12}]] [list 0.0 [expr {-$w*$c13}]]] \
        [list [list [expr {-$g2}] [expr {-$w*$c12}]] \
              [list [expr {$g2+$g3}] [expr {$w*($c2 + $c20 + $c12 + $c23)}]] \
              [list [expr {-$g3}] [expr {-$w*($c2*$beta + $c23)}]]] \
        [list [list 0.0 [expr {-$w*$c13}]] [list [expr {-$g3}] [expr {-$w*$c23}]] \
              [list $g3 [expr {$w*($c3 + $c13 + $c23)}]]]
}

# Voltage gain from the source to the output at f (Hz)
proc filter::gain {p f} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    set x [solve3 [matrix $p $w] [list [list [expr {1.0/[dict get $p r1]}] 0.0] {0.0 0.0} {0.0 0.0}]]
    cmul [list [dict get $p beta] 0.0] [lindex $x 2]
}

proc filter::gain_db {p f} {
    expr {10.0*log10([cabs2 [gain $p $f]])}
}

# Frequency (Hz) where the gain first falls 3 dB below DC
proc filter::f3db {p {start 1e3} {stop 1e6}} {
    set ref [gain_db $p 1.0]
    set lo $start
    set hi $stop
    if {[gain_db $p $hi] - $ref > -3.0} { error "no -3 dB point below $stop Hz" }
    set f $lo
    while {[gain_db $p $f] - $ref > -3.0} {
        set lo $f
        set f [expr {$f*1.02}]
    }
    set hi $f
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {sqrt($lo*$hi)}]
        if {[gain_db $p $mid] - $ref > -3.0} { set lo $mid } else { set hi $mid }
    }
    expr {sqrt($lo*$hi)}
}

# Output noise transfer of each noise source at angular frequency w
#   r1 carries only the on-chip part (r1 - rsource) as a noisy resistor
#   the gain network appears as a voltage in series with the amplifier input; rg_noise is the
#   noise resistance of the RG strings alone where RG holds a noiseless part
proc filter::noise_psd {p f} {
    variable boltzmann
    variable pi
    set p [dict merge [dict create rg_noise [dict get $p rg]] $p]
    dict with p {}
    set kt4 [expr {4.0*$boltzmann*($temp + 273.15)}]
    set w [expr {2.0*$pi*$f}]
    set m [matrix $p $w]
    set signal [cabs2 [gain $p $f]]
    set out {}

    # ladder resistors as current sources across them
    set cases [list \
        r1 {{1.0 0.0} {0.0 0.0} {0.0 0.0}} [expr {$kt4*($r1-$rsource)/$r1**2}] \
        r2 {{-1.0 0.0} {1.0 0.0} {0.0 0.0}} [expr {$kt4/$r2}] \
        r3 {{0.0 0.0} {-1.0 0.0} {1.0 0.0}} [expr {$kt4/$r3}]]
    foreach {name rhs density} $cases {
        set x [solve3 $m $rhs]
        set vout [cmul [list $beta 0.0] [lindex $x 2]]
        dict set out $name [expr {[cabs2 $vout]*$density/$signal}]
    }

    # gain network: e in series with the amplifier input
    set rnoise [expr {($rf*$rg*$rg + $rg_noise*$rf*$rf)/($rf+$rg)**2}]
    set x [solve3 $m [list {0.0 0.0} [list 0.0 [expr {$w*$c2*$beta}]] {0.0 0.0}]]
    set vout [cmul [list $beta 0.0] [cadd [lindex $x 2] {1.0 0.0}]]
    dict set out gain [expr {[cabs2 $vout]*$kt4*$rnoise/$signal}]
    return $out
}

# Noise resistance at MINUS of RG's top string rt and bottom string rb, the diode rz under rb noiseless
proc filter::rg_noise {rt rb rz} {
    expr {($rb*$rt*$rt + $rt*($rb + $rz)**2)/($rt + $rb + $rz)**2}
}

# Input-referred rms noise (V) of each source over a band, trapezoid on a log grid
proc filter::noise_rms {p {fmin 100.0} {fmax 38e3} {per_decade 200}} {
    set n [expr {int(ceil(log10($fmax/$fmin)*$per_decade))}]
    set sums [dict create r1 0.0 r2 0.0 r3 0.0 gain 0.0]
    set fprev $fmin
    set prev [noise_psd $p $fmin]
    for {set k 1} {$k <= $n} {incr k} {
        set f [expr {$fmin*($fmax/$fmin)**(double($k)/$n)}]
        set now [noise_psd $p $f]
        dict for {name value} $now {
            dict set sums $name [expr {[dict get $sums $name] + 0.5*($value + [dict get $prev $name])*($f - $fprev)}]
        }
        set prev $now
        set fprev $f
    }
    set result {}
    set total 0.0
    dict for {name value} $sums {
        dict set result $name [expr {sqrt($value)}]
        set total [expr {$total + $value}]
    }
    dict set result ladder [expr {sqrt([dict get $sums r1]+[dict get $sums r2]+[dict get $sums r3])}]
    dict set result total [expr {sqrt($total)}]
    return $result
}
