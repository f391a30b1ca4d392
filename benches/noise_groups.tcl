#!/usr/bin/env tclsh
# Noise contributions by block

source [file join [file dirname [file normalize [info script]]] noise_lib.tcl]

set listing_path [file join $env(SIGNOFF_DIR) noise_devices.txt]
if {[catch {
    set listing [noise::read $listing_path]
    set devices [noise::devices $listing]
    set total [noise::check $listing $devices]
    set groups [noise::group $devices {
        xdut.xfilter.xnet filter_network
        xdut.xfilter.xamp opamp
        xdut.xslicer slicer
        xdut.xtracker tracker
        xdut.xbias bias
    }]
} message]} {
    puts stderr "noise_groups: $message"
    exit 1
}

puts [format "noise total: %.3f uV" [expr {$total*1e6}]]
dict for {block value} $groups {
    puts [format "noise from %s: %.3f uV, %.1f%% of the power" $block [expr {$value*1e6}] [expr {100.0*($value/$total)**2}]]
}
set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
foreach {name value} [lrange $ranked 0 15] {
    puts [format "noise device %s: %.3f uV" $name [expr {$value*1e6}]]
}
