# Noise contribution reader

namespace eval noise {}

# Integrated input-referred noise of every device from ngspice's "print all" of the noise2 plot
proc noise::read {path} {
    if {![file readable $path]} { error "no noise listing at $path" }
    set file [open $path]
    set text [::read $file]
    close $file
    set result [dict create]
    set number {[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp "^(\\S+) = ($number)\$" [string trim $line] -> name value]} {
            error "unparsed line in $path: $line"
        }
        if {[string match inoise_total* $name]} { dict set result $name $value }
    }
    if {![dict exists $result inoise_total]} { error "no inoise_total in $path" }
    return $result
}

# Device totals: drop the parts (thermal, 1overf, id, ...) of a device that is listed whole.
# ngspice joins names with "_" or, in its HSPICE mode, with "."
proc noise::devices {listing} {
    set values [dict create]
    dict for {name value} $listing {
        if {$name eq "inoise_total"} continue
        if {![regexp {^inoise_total[._](.+)$} $name -> device]} { error "not a device total: $name" }
        dict set values $device $value
    }
    set result [dict create]
    dict for {name value} $values {
        set part 0
        foreach cut [regexp -all -inline -indices {[._]} $name] {
            set at [lindex $cut 0]
            if {$at > 0 && [dict exists $values [string range $name 0 [expr {$at-1}]]]} { set part 1; break }
        }
        if {!$part} { dict set result $name $value }
    }
    return $result
}

# Sum of squares against the total; a listing that does not add up is refused
proc noise::check {listing devices {tolerance 0.02}} {
    set total [dict get $listing inoise_total]
    set sum 0.0
    dict for {name value} $devices { set sum [expr {$sum + $value*$value}] }
    if {$total <= 0 || abs(sqrt($sum)/$total - 1.0) > $tolerance} {
        error [format "device contributions add up to %.4g V against a total of %.4g V" [expr {sqrt($sum)}] $total]
    }
    return $total
}

# Group device contributions by instance prefix; the first matching prefix wins, the rest is "other"
proc noise::group {devices prefixes} {
    set result [dict create]
    foreach {prefix block} $prefixes { dict set result $block 0.0 }
    dict set result other 0.0
    dict for {name value} $devices {
        set path [join [lrange [split $name .] 1 end] .]
        set block other
        foreach {prefix label} $prefixes {
            if {[string match -nocase $prefix.* $path]} { set block $label; break }
        }
        dict set result $block [expr {[dict get $result $block] + $value*$value}]
    }
    dict map {block value} $result { expr {sqrt($value)} }
}
