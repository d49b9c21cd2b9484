# Tests of the pile-up table
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools pileup.tcl]
cd $root

test gather-known {each corner and range gets its errors, its spacing within 1% and its drift} -body {
    pileup::gather tests/cases/runs/pileup
} -result {{tt {Solid-state, 200 fC} -0.74 -0.01 +0.14 +0.12 {2 us} 0.0100} {tt {Gas, 100 fC} +0.94 +0.87 +0.92 +0.64 {2 us} 0.0100} {ss_cold_rclow {Solid-state, 200 fC} -11.30 -1.96 -0.02 +0.01 {10 us} -0.0200} {ss_cold_rclow {Gas, 100 fC} +1.30 +1.20 +1.10 +1.05 {more than 20 us} -0.0200}}

test gather-missing {a corner without its run fails} -body {
    set folder [makeDirectory pileup_missing]
    file copy -force tests/cases/runs/pileup/tt [file join $folder tt]
    pileup::gather $folder
} -returnCodes error -match glob -result {*pileup*ss_cold_rclow*}

cleanupTests
