# Tests of the loop breaks
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib loopbreak.tcl]

set netlist {
.subckt amp in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
xm2 out bias vdd vdd sky130_fd_pr__pfet_01v8 W=1
+ L=1
xm3 fb out vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
xr1 out fb vss sky130_fd_pr__res_high_po_0p35 L=10
.ends
}

test read-joined {continuation lines join their instance} -body {
    set path [makeFile $netlist amp.spice]
    set lines [read_lines $path]
    lsearch -inline -glob $lines "xm2 *"
} -result {xm2 out bias vdd vdd sky130_fd_pr__pfet_01v8 W=1  L=1}

test break-drain {only the named drains move to the driving side} -body {
    set path [makeFile $netlist amp.spice]
    set body [break_cell [subcircuit [read_lines $path] amp] amp out {xm1:d xm2:d}]
    list [lindex $body 0] [lsearch -inline -glob $body "xm1 *"] [lsearch -inline -glob $body "xm3 *"] \
        [lsearch -inline -glob $body "xr1 *"] [lsearch -inline -glob $body "vloop_probe *"]
} -result {{.subckt amp_break in out vdd vss} {xm1 out__drive in vss vss sky130_fd_pr__nfet_01v8 W=1 L=1} {xm3 fb out vss vss sky130_fd_pr__nfet_01v8 W=1 L=1} {xr1 out fb vss sky130_fd_pr__res_high_po_0p35 L=10} {vloop_probe out out__drive dc 0 ac {loop_voltage}}}

test break-wrong-pin {a terminal that is not on the net fails} -body {
    set path [makeFile $netlist amp.spice]
    break_cell [subcircuit [read_lines $path] amp] amp out {xm1:g}
} -returnCodes error -match glob -result {*not out*}

test break-missing {a driving instance that is not in the cell fails} -body {
    set path [makeFile $netlist amp.spice]
    break_cell [subcircuit [read_lines $path] amp] amp out {xm9:d}
} -returnCodes error -match glob -result {*found 0 of*}

test subcircuit-missing {an absent subcircuit fails} -body {
    subcircuit {{.subckt a x} {.ends}} b
} -returnCodes error -match glob -result {*no subcircuit b*}

cleanupTests
