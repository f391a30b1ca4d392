#!/usr/bin/env tclsh
# Trim search and the trimmed filter

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bench_lib.tcl]
source [file join $root benches noise_lib.tcl]
source [file join $root benches model.tcl]

# The code is chosen at 27 C and 1.8 V, as on the tester. ATEST reads the edge about 2 % under
# FILT, because the test bus slows the follower. f_lo sits under the nominal die's code 1 at
# ATEST, so that die moves by one step at most, and high enough for the dice with high passives
# to meet 40 uV at 85 C.
namespace eval trim {
    variable f_lo 44.5e3
    variable codes 16
    variable test_temp 27
    variable test_vdd 1.8
}

# Corner header at the test temperature and supply, each line replaced exactly once
proc trim::header {text temp vdd} {
    set temps [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text]
    set supplies [regsub -all -line -nocase {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text]
    if {$temps != 1} { error "the corner header sets the temperature $temps times" }
    if {$supplies != 1} { error "the corner header sets vdd $supplies times" }
    return $text
}

# Bits of a code, TRIM0 first
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "no trim code $code" }
    lmap bit {0 1 2 3} { expr {($code >> $bit) & 1} }
}

# Sweep listing of wrdata: a header line, then frequency and gain in dB
proc trim::read_sweep {path} {
    set lines [split [string trim [bench::read_text $path]] \n]
    if {[lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0] ne "frequency"} {
        error "no sweep header in $path"
    }
    set sweep {}
    set last -1.0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        if {[llength $words] != 2 || ![regexp $number [lindex $words 0]] || ![regexp $number [lindex $words 1]]} {
            error "unparsed sweep line in $path: $line"
        }
        lassign $words frequency gain
        if {$frequency <= $last} { error "frequency does not rise at $frequency Hz in $path" }
        set last $frequency
        lappend sweep $frequency $gain
    }
    if {[llength $sweep] < 4} { error "fewer than two points in $path" }
    return $sweep
}

# -3 dB frequency relative to the gain at the reference, the first falling crossing, linear in
# dB against log frequency
proc trim::f3db {sweep {reference 100.0}} {
    set level {}
    foreach {f0 g0} [lrange $sweep 0 end-2] {f1 g1} [lrange $sweep 2 end] {
        if {$f0 <= $reference && $reference <= $f1} {
            set level [expr {$g0 + ($g1 - $g0)*log($reference/$f0)/log($f1/$f0)}]
            break
        }
    }
    if {$level eq ""} { error "the sweep does not reach $reference Hz" }
    set target [expr {$level - 3.0}]
    foreach {f0 g0} [lrange $sweep 0 end-2] {f1 g1} [lrange $sweep 2 end] {
        if {$f1 > $reference && $g0 > $target && $g1 <= $target} {
            return [expr {$f0*exp(log($f1/$f0)*($g0 - $target)/($g0 - $g1))}]
        }
    }
    error "the sweep never falls 3 dB below its gain at $reference Hz"
}

# Smallest code whose edge reaches f_lo
proc trim::pick {edges f_lo} {
    set code 0
    foreach edge $edges {
        if {$edge >= $f_lo} { return $code }
        incr code
    }
    error [format "no code reaches %.2f kHz; the top code reads %.2f kHz" [expr {$f_lo/1e3}] [expr {[lindex $edges end]/1e3}]]
}

# Change of the edge from each code to the next, in percent
proc trim::steps {edges} {
    if {[llength $edges] < 2} { error "steps need two codes or more" }
    set result {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        if {$low <= 0} { error "an edge of $low Hz" }
        lappend result [expr {100.0*($high/$low - 1.0)}]
    }
    return $result
}

# Response at ATEST for every code, TEST high and the test bus on ATEST
proc trim::sweep_deck {includes dir codes} {
    set lines [list "* trim: response at ATEST for every code"]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines {.param bit0=0 bit1=0 bit2=0 bit3=0
vdd vdd 0 {vdd}
vsrc src 0 dc 0.9 ac 1
rsrc src in 20k
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}
vtest test 0 {vdd}
xdut vdd 0 in wake trim0 trim1 trim2 trim3 test atest channel
cbus atest 0 10p
rbus atest 0 1meg
vlogic vlogic 0 {vdd}
xload wake 0 0 vlogic vlogic wake_b sky130_fd_sc_hd__inv_1
.save v(atest) v(trim0) v(trim1) v(trim2) v(trim3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames}
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "" "* code $code"
        foreach bit [bits $code] name {bit0 bit1 bit2 bit3} { lappend lines "alterparam $name=$bit" }
        lappend lines reset op
        lappend lines "let code_read = (v(trim0) gt 0.9) + 2*(v(trim1) gt 0.9) + 4*(v(trim2) gt 0.9) + 8*(v(trim3) gt 0.9)"
        lappend lines "echo \"code $code read back \$&code_read\""
        lappend lines "ac dec 200 100 1e6" "let gain_db = db(v(atest))"
        lappend lines "wrdata [file join $dir sweep_$code.txt] gain_db"
    }
    lappend lines .endc .end
    join $lines \n
}

# Edges of every code, each backed by its own run
proc trim::sweep {dir includes {codes 16}} {
    for {set code 0} {$code < $codes} {incr code} { file delete [file join $dir sweep_$code.txt] }
    set deck [file join $dir sweep.sp]
    bench::write_text $deck [sweep_deck $includes $dir $codes]
    set text [bench::ngspice $deck [file join $dir sweep.log]]
    set edges {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![regexp -line "^code $code read back (\\S+)\\s*$" $text -> read]} {
            error "code $code has no run in the sweep"
        }
        if {![string is double -strict $read] || $read != $code} {
            error "code $code reads back as $read at the TRIM ports"
        }
        lappend edges [f3db [read_sweep [file join $dir sweep_$code.txt]]]
    }
    return $edges
}

# A bench deck with the channel's TRIM nodes tied to the code
proc trim::coded_deck {text includes code} {
    set nodes [lmap bit [bits $code] { expr {$bit ? "vdd" : "0"} }]
    set line "xdut vdd 0 in wake [join $nodes] 0 atest channel"
    if {[regsub -all -line {^xdut vdd 0 in wake 0 0 0 0 0 atest channel$} $text $line text] != 1} {
        error "the deck has no single channel at code 0"
    }
    set include [join [lmap path $includes { list .include $path }] \n]
    if {[regsub -all -line {^\.include build/netlist/channel\.spice$} $text [string map {& \\& \\ \\\\} $include] text] != 1} {
        error "the deck does not include the channel once"
    }
    return $text
}

proc trim::run_bench {dir name includes code} {
    global root
    set deck [file join $dir trimmed_$name.sp]
    set text [coded_deck [bench::read_text [file join $root benches $name.sp]] $includes $code]
    bench::write_text $deck [regsub {^\* } $text "* Trimmed at code $code: "]
    bench::ngspice $deck [file join $dir trimmed_$name.log]
}

proc trim::run {} {
    global env root
    variable f_lo
    variable codes
    variable test_temp
    variable test_vdd
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    cd $dir

    # parents from the netlists, leaf cells from sign-off
    set parents [file join $dir parents.spice]
    bench::write_text $parents [model::subcircuits [file join $root build netlist channel.spice] {channel filter}]
    set test_header [file join $dir test_header.spice]
    bench::write_text $test_header [header [bench::read_text $env(SIGNOFF_HEADER)] $test_temp $test_vdd]

    # every code at the test temperature and supply
    puts "trim $corner: $codes codes at $test_temp C and $test_vdd V, TEST high, test bus on ATEST"
    set edges [sweep $dir [list $test_header $env(SIGNOFF_NETLIST) $parents] $codes]
    set steps [steps $edges]
    set code 0
    foreach edge $edges step [concat $steps {{}}] {
        set line [format "trim code %2d: -3 dB %7.3f kHz" $code [expr {$edge/1e3}]]
        if {$step ne ""} { append line [format ", step to the next %+.2f %%" $step] }
        puts $line
        incr code
    }
    puts [format "step_min_pct = %.3f" [tcl::mathfunc::min {*}$steps]]
    puts [format "step_max_pct = %.3f" [tcl::mathfunc::max {*}$steps]]

    # the code by the policy
    if {[catch {pick $edges $f_lo} chosen]} {
        puts "trim $corner: $chosen, so the trimmed figures are left out"
        return
    }
    puts [format "trim $corner: code %d is the first at or above %.2f kHz" $chosen [expr {$f_lo/1e3}]]

    # filter_ac and noise at the corner with the chosen code
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $parents]
    set response [run_bench $dir filter_ac $includes $chosen]
    file delete [file join $dir noise_devices.txt]
    set noise [run_bench $dir noise $includes $chosen]
    set listing [noise::read [file join $dir noise_devices.txt]]
    noise::check $listing [noise::devices $listing]
    puts "trim_code = $chosen"
    puts [format "f3db_trimmed_khz = %.4f" [bench::figure $response f3db_khz]]
    puts [format "atten_trimmed_db = %.3f" [bench::figure $response atten_300k_db]]
    puts [format "noise_trimmed_uv = %.3f" [bench::figure $noise vn_in_uv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch trim::run message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
