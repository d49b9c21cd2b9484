# Loop breaks in cell netlists

# Read a netlist with continuation lines joined
proc read_lines {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Pick one subcircuit out of a netlist
proc subcircuit {lines name} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} { lappend body $line }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            return $body
        }
    }
    error "loopbreak: no subcircuit $name"
}

# Map a pin name to its place among an instance's nodes
proc pin_index {pin} {
    switch -- $pin {
        d { return 0 }
        g { return 1 }
        s { return 2 }
        b { return 3 }
        default {
            if {[string is integer -strict $pin] && $pin >= 1} { return [expr {$pin - 1}] }
            error "loopbreak: unknown pin '$pin'"
        }
    }
}

# Find the kit model of an instance line, and its node count
proc instance_model {words} {
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string match -nocase *sky130_fd_pr__* [lindex $words $i]]} {
            return [list [lindex $words $i] [expr {$i - 1}]]
        }
    }
    return {}
}

# Tell whether a driver given by connectivity matches an instance line
# KIND/GATE takes every nfet or pfet with its gate on GATE and its drain or
# source on the net; res takes every resistor with a terminal on the net.
# Either works on an extracted netlist, whose device names are the
# extractor's. The result is the node index to move, or -1.
proc match_connectivity {spec words net} {
    lassign [instance_model $words] model count
    if {$model eq ""} {
        return -1
    }
    if {$spec eq "res"} {
        if {![string match -nocase *res_* $model]} { return -1 }
        foreach index {1 2} {
            if {[lindex $words $index] eq $net} { return $index }
        }
        return -1
    }
    lassign [split $spec /] kind gate
    if {$kind ni {nfet pfet} || $gate eq ""} {
        error "loopbreak: unknown driver '$spec'"
    }
    if {![string match -nocase *${kind}_* $model] || $count != 4 || [lindex $words 2] ne $gate} {
        return -1
    }
    foreach index {1 3} {
        if {[lindex $words $index] eq $net} { return $index }
    }
    return -1
}

# Copy a cell with one net split between driving and loaded terminals
# A driver is INSTANCE:PIN, or KIND/GATE or res as match_connectivity reads
# them. Each named instance must be found once, and each connectivity
# driver at least once.
proc break_cell {body cell net drivers} {
    set copy {}
    set moved 0
    set found [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 ${cell}_break
            lappend copy [join $words " "]
            continue
        }
        if {$first eq ".ends"} {
            lappend copy "vloop_probe $net ${net}__drive dc 0 ac {loop_voltage}"
            lappend copy "iloop_probe 0 ${net}__drive dc 0 ac {loop_current}"
            lappend copy $line
            continue
        }
        foreach driver $drivers {
            if {[string first : $driver] < 0} {
                set index [match_connectivity $driver $words $net]
                if {$index > 0} {
                    lset words $index ${net}__drive
                    dict incr found $driver
                }
                continue
            }
            lassign [split $driver :] instance pin
            if {$pin eq ""} { set pin d }
            if {[string equal -nocase [lindex $words 0] $instance]} {
                set index [expr {1 + [pin_index $pin]}]
                if {[lindex $words $index] ne $net} {
                    error "loopbreak: $instance pin $pin is on [lindex $words $index], not $net"
                }
                lset words $index ${net}__drive
                dict incr found $driver
            }
        }
        lappend copy [join $words " "]
    }
    foreach driver $drivers {
        if {![dict exists $found $driver]} {
            error "loopbreak: found no driving terminal for $driver on $net"
        }
        if {[string first : $driver] >= 0 && [dict get $found $driver] != 1} {
            error "loopbreak: $driver was found [dict get $found $driver] times"
        }
    }
    return $copy
}
