# Reference start-up
#
# The settled reference comes from a copy of the bias cell without its kick
# device, so a kick that stays on after start-up shows as a ratio away from 1.
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib loopbreak.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set kick XMKICK

# Copy the bias cell without its start-up path
set bias [subcircuit [read_lines $env(SIGNOFF_NETLIST)] bias]
set copy {}
set dropped 0
foreach line $bias {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq $kick} {
        incr dropped
        continue
    }
    if {[string tolower [lindex $words 0]] eq ".subckt"} {
        set line [join [lreplace $words 1 1 bias_without_start] " "]
    }
    lappend copy $line
}
if {$dropped != 1} {
    error "startup: expected one $kick in the bias cell, found $dropped"
}

# Write the deck from its template
set handle [open [file join $root benches startup_deck.sp] r]
set template [read $handle]
close $handle
set deck [file join $run_dir startup.sp]
set handle [open $deck w]
puts $handle [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @COPY@ [join $copy \n]] $template]
close $handle

# Run it
puts "startup: running [file tail $deck]"
set text [measure::run_ngspice startup $deck [file join $run_dir startup.log]]
foreach name {i_fast i_slow i_toggle i_forced kick_fast kick_slow kick_toggle} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value($name)]} {
        error "startup: the log has no $name"
    }
}

# Report each case against the reference without start-up, and the farthest
set ratios {}
foreach name {fast slow toggle} {
    set ratio [expr {$value(i_$name)/$value(i_forced)}]
    measure::figure ratio_$name $ratio
    lappend ratios $ratio
}
measure::figure iref_ratio [lindex [measure::farthest $ratios 1.0] 0]
measure::figure iref_ua [expr {-1e6*$value(i_forced)}]

# Report the kick current that is left once started
set kick_na 0.0
foreach name {kick_fast kick_slow kick_toggle} {
    set kick_na [expr {max($kick_na, 1e9*abs($value($name)))}]
}
measure::figure kick_na $kick_na
