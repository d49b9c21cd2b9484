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
} -returnCodes error -match glob -result {*found no driving terminal for xm9:d*}

set extracted {
.subckt amp in out vdd vss
X0 vss in out vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X3 fb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X4 out net_1 vss sky130_fd_pr__res_high_po_0p35 l=5
X5 net_1 fb vss sky130_fd_pr__res_high_po_0p35 l=5
X6 fb out sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 out vss 1f
.ends
}

test break-connectivity {drivers found by gate and kind move their drain or source, in any order} -body {
    set path [makeFile $extracted amp.spice]
    set body [break_cell [subcircuit [read_lines $path] amp] amp out {res nfet/in pfet/bias}]
    lmap name {X0 X1 X2 X3 X4 X5 X6 C0} { lsearch -inline -glob $body "$name *" }
} -result {{X0 vss in out__drive vss sky130_fd_pr__nfet_01v8 w=1 l=1} {X1 out__drive in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1} {X2 out__drive bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1} {X3 fb out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1} {X4 out__drive net_1 vss sky130_fd_pr__res_high_po_0p35 l=5} {X5 net_1 fb vss sky130_fd_pr__res_high_po_0p35 l=5} {X6 fb out sky130_fd_pr__cap_mim_m3_1 l=4 w=4} {C0 out vss 1f}}

test break-connectivity-missing {a connectivity driver that matches nothing fails} -body {
    set path [makeFile $extracted amp.spice]
    break_cell [subcircuit [read_lines $path] amp] amp out {pfet/nokit}
} -returnCodes error -match glob -result {*no driving terminal for pfet/nokit*}

test break-connectivity-garbled {an unknown driver kind fails} -body {
    set path [makeFile $extracted amp.spice]
    break_cell [subcircuit [read_lines $path] amp] amp out {diode/in}
} -returnCodes error -match glob -result {*unknown driver*}

test subcircuit-missing {an absent subcircuit fails} -body {
    subcircuit {{.subckt a x} {.ends}} b
} -returnCodes error -match glob -result {*no subcircuit b*}

cleanupTests
