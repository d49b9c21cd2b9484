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

# Copy a cell with one net split between driving and loaded terminals
proc break_cell {body cell net drivers} {
    set copy {}
    set moved 0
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
            lassign [split $driver :] instance pin
            if {$pin eq ""} { set pin d }
            if {[string equal -nocase [lindex $words 0] $instance]} {
                set index [expr {1 + [pin_index $pin]}]
                if {[lindex $words $index] ne $net} {
                    error "loopbreak: $instance pin $pin is on [lindex $words $index], not $net"
                }
                lset words $index ${net}__drive
                incr moved
            }
        }
        lappend copy [join $words " "]
    }
    if {$moved != [llength $drivers]} {
        error "loopbreak: found $moved of the driving terminals [join $drivers]"
    }
    return $copy
}

