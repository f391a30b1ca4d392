# Noise listing tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_lib.tcl]
set cases [file join $root tests cases]

proc write_case {text} {
    set path [makeFile {} noise_case.txt]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

test noise-devices {parts of a listed device are dropped} -body {
    set listing [noise::read [file join $cases noise_listing.txt]]
    lsort [dict keys [noise::devices $listing]]
} -result {m.xdut.xslicer.xm1.msky130_fd_pr__nfet_01v8 r.xdut.xfilter.xnet.xr1_1.x0.rbody}

test noise-sum {3 and 4 add up to 5} -body {
    set listing [noise::read [file join $cases noise_listing.txt]]
    noise::check $listing [noise::devices $listing]
} -result 5.000000e-06

test noise-groups {each device lands in its own block} -body {
    set listing [noise::read [file join $cases noise_listing.txt]]
    set groups [noise::group [noise::devices $listing] {xdut.xfilter.xnet net xdut.xslicer slicer}]
    list [format %.2g [dict get $groups net]] [format %.2g [dict get $groups slicer]] [dict get $groups other]
} -result {3e-06 4e-06 0.0}

test noise-groups-swapped {the same devices with the prefixes in the other order} -body {
    set listing [noise::read [file join $cases noise_listing.txt]]
    set groups [noise::group [noise::devices $listing] {xdut.xslicer slicer xdut.xfilter.xnet net}]
    list [format %.2g [dict get $groups net]] [format %.2g [dict get $groups slicer]]
} -result {3e-06 4e-06}

test noise-factor-two {a total twice the devices' sum is refused} -body {
    set listing [dict replace [noise::read [file join $cases noise_listing.txt]] inoise_total 1e-5]
    noise::check $listing [noise::devices $listing]
} -returnCodes error -match glob -result {device contributions add up to*}

test noise-garbled {an unparsed line fails} -body {
    noise::read [write_case "inoise_total = 5e-6\ninoise_total_r.x1 = oops\n"]
} -returnCodes error -match glob -result {unparsed line*}

test noise-no-total {a listing without the total fails} -body {
    noise::read [write_case "inoise_total_r.x1 = 5e-6\n"]
} -returnCodes error -match glob -result {no inoise_total*}

test noise-missing {a missing listing fails} -body {
    noise::read [file join $cases no_such_listing.txt]
} -returnCodes error -match glob -result {no noise listing*}

test noise-dotted {names joined with dots, as in HSPICE mode} -body {
    set listing [noise::read [file join $cases noise_listing_dotted.txt]]
    set devices [noise::devices $listing]
    list [lsort [dict keys $devices]] [noise::check $listing $devices]
} -result {{m.xdut.xslicer.xm1.msky130_fd_pr__nfet_01v8 r.xdut.xfilter.xnet.xr1_1.x0.rbody} 5.000000e-06}

cleanupTests
