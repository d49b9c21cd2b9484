# Sequencer co-simulation in Icarus
package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval cosim {
    # Routed netlist of the flow, and the wrapper compiled ahead of it
    variable netlist {build flow results sky130hd sequencer base 6_final.v}
    variable wrapper {benches include sequencer_cosim.v}
    variable image sequencer.vvp
}

# Compile the routed gates into the run folder for d_cosim
proc cosim::compile {root run_dir} {
    variable netlist
    variable wrapper
    variable image
    if {![info exists ::env(PDK_ROOT)]} {
        error "cosim: PDK_ROOT is not set"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $root {*}$wrapper] [file join $root {*}$netlist] \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
    foreach source $sources {
        if {![file exists $source]} {
            error "cosim: no file '$source'"
        }
    }

    # Remove an earlier image, so that a failed compile leaves none
    set target [file join $run_dir $image]
    file delete -force $target
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer_cosim -o $target {*}$sources 2>@1} message]} {
        error "cosim: the sequencer's gates did not compile: $message"
    }
    if {![file exists $target] || [file size $target] == 0} {
        error "cosim: iverilog wrote no image at $target"
    }
    return $target
}

# Run ngspice on a deck inside its own folder, within a time limit
# ngspice waits for ever on a d_cosim image that it can't open, so every
# file in needs must be there first, and the time limit stops any other hang.
proc cosim::run {bench deck log seconds {needs {}}} {
    if {![file exists $deck]} {
        error "$bench: no deck '$deck'"
    }
    foreach path $needs {
        if {![file exists $path]} {
            error "$bench: no file '$path' for [file tail $deck]"
        }
    }
    set here [pwd]
    cd [file dirname $deck]
    set status [catch {exec timeout $seconds ngspice -b [file tail $deck] > $log 2>@1} message options]
    cd $here
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
            error "$bench: ngspice ran over $seconds s on [file tail $deck]"
        }
        error "$bench: ngspice failed on [file tail $deck]: $message"
    }
    measure::ngspice_log $bench $deck $log {{^.*Unable to open input file.*$} {^.*d_cosim.*(error|fail).*$}}
}

# A finite number that a deck printed as 'name = value'
proc cosim::value {bench text name} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![regexp $number $value]} {
        error "$bench: the log has no number for $name"
    }
    return $value
}
