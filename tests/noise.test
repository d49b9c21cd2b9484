# Tests of the noise contributions
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools noise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc summary {} {
    set handle [open [file join $::root tests cases noise_summary.txt] r]
    set text [read $handle]
    close $handle
    return $text
}

test contributions-known {devices of the channel only, with resistor parts in quadrature} -body {
    lassign [noise::contributions [summary] xchannel] total devices
    list $total [lsort [dict keys $devices]] [near [lindex [dict get $devices shaper.xr2] 0] 1e-4 1e-12] [near [lindex [dict get $devices csa.xm1] 1] 1e-4 1e-12]
} -result {5.000000e-04 {csa.xm1 csa.xm2 shaper.xma3 shaper.xr2} 1 1}

test blocks-known {blocks add their devices in quadrature: 3 and 4 give 5} -body {
    lassign [noise::contributions [summary] xchannel] total devices
    set blocks [noise::blocks $devices]
    list [near [dict get $blocks csa] 5e-4 1e-12] [near [dict get $blocks shaper] 1.562e-4 1e-7]
} -result {1 1}

test largest-order {the largest comes first, whichever order the input has} -body {
    list [noise::largest {a 1 b 3 c 2}] [noise::largest {c 2 b 3 a 1}]
} -result {{{b 3} {c 2} {a 1}} {{b 3} {c 2} {a 1}}}

test contributions-garbled {a summary without a total, or without the channel, fails} -body {
    list [catch {noise::contributions "onoise_total.m.xchannel.xcsa.xm1.msky130_x = 1e-4" xchannel}] [catch {noise::contributions [summary] xnokit}]
} -result {1 1}

cleanupTests
