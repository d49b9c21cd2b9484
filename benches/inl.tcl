# Integral nonlinearity of the held output
source [file join [file dirname [info script]] lib measure.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set range [lindex $argv 0]
set event 5e-6
set count 21
set per_deck 7

# Ranges: full scale in fC, detector, hold after the event, second charge after the first, range level
# The second full-scale charge comes once the first one's ion tail is cut
# (gas) or its shaper tail has settled (solid-state).
set ranges {
    gas {100 gas 0.26e-6 60e-6 0}
    si {200 fast 0.2e-6 20e-6 {{vdd}}}
}
if {[llength $argv] != 1 || ![dict exists $ranges $range]} {
    error "inl: give the range, gas or si, not '$argv'"
}
lassign [dict get $ranges $range] full detector hold spacing level
set charges {}
for {set index 0} {$index < $count} {incr index} {
    lappend charges [expr {$full*$index/double($count - 1)}]
}

# Write one deck of channels, each with its charges, and a hold at each event
# Each channel has a hold buffer of its own, so that the hold edge, and with
# it the pedestal, is the same in every deck whatever its number of channels.
proc write_held {name channel_charges events} {
    global root run_dir env detector hold level
    set lines {}
    set outputs {}
    foreach charge $channel_charges {
        set index [llength $outputs]
        lappend lines "xchannel$index in$index out$index hold$index bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core"
        lappend lines "xhold$index hold_level hold$index vdd 0 control_buffer"
        lappend lines "xdetector$index in$index 0 ${detector}_detector q=${charge}f start=[lindex $events 0]"
        foreach again [lrange $events 1 end] {
            lappend lines "xagain$index in$index 0 ${detector}_charge q=${charge}f start=$again"
        }
        lappend lines "cload$index out$index 0 2p"
        lappend outputs "v(out$index)"
    }

    # Hold each event from its peaking time, and track again 1 us after it
    set points {0 0}
    foreach time $events {
        set start [expr {$time + $hold}]
        lappend points $start 0 [expr {$start + 1e-9}] {{vdd}} [expr {$time + 1e-6}] {{vdd}} [expr {$time + 1.001e-6}] 0
    }
    set data [file join $run_dir $name.txt]
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
        @CHANNELS@ [join $lines \n] @RANGE@ $level @HOLD@ [join $points] \
        @OUTPUTS@ [join $outputs] @STOP@ [expr {[lindex $events end] + 0.7e-6}] @DATA@ $data]
    file delete $data
    set deck [measure::write_deck inl [file join $root benches inl held.sp] [file join $run_dir $name.sp] $map]
    list $deck [file join $run_dir $name.log] $data [llength $outputs]
}

# Decks: the charges, a few channels each, and one full-scale channel with a second charge
set runs {}
for {set first 0} {$first < $count} {incr first $per_deck} {
    lappend runs [write_held charges_[expr {$first/$per_deck + 1}] [lrange $charges $first [expr {$first + $per_deck - 1}]] [list $event]]
}
set again [expr {$event + $spacing}]
lappend runs [write_held again [list $full] [list $event $again]]

# Run two decks at a time, and check that each started from its operating point
measure::run_pairs inl $runs
foreach run $runs {
    measure::settled_start inl [lindex $run 1]
}

# Held steps against each channel's tracked output before its event, and the drift before it
set steps {}
set drifts {}
foreach run $runs {
    lassign $run deck log data channels
    set names {}
    for {set index 0} {$index < $channels} {incr index} { lappend names out$index }
    set record [measure::read_wrdata $data $names]
    set times [dict get $record x]
    foreach name $names {
        set values [dict get $record $name]
        if {[file rootname [file tail $deck]] eq "again"} {
            set again_step [measure::held_step $times $values $again 0.4e-6 0.6e-6]
            set first_step [measure::held_step $times $values $event 0.4e-6 0.6e-6]
        } else {
            lappend steps [measure::held_step $times $values $event 0.4e-6 0.6e-6]
        }
        lappend drifts [measure::drift $times $values $event 2e-6 0.5]
    }
}
if {[llength $steps] != $count} {
    error "inl: [llength $steps] held steps for $count charges"
}
lappend charges $full
lappend steps $again_step

# Fit a line, and take full scale as its swing over the charge range
lassign [measure::inl_over_range $charges $steps] percent slope full_scale
measure::figure inl_pct $percent
measure::figure gain_mv_fc [expr {1e3*$slope}]
measure::figure full_scale_mv [expr {1e3*$full_scale}]
measure::figure again_pct [expr {100.0*($again_step - $first_step)/$full_scale}]
measure::figure drift_pct [measure::worst_magnitude $drifts]

# Keep the points for the datasheet's plot
foreach {name row} [list inl_charges.txt $charges inl_held.txt $steps] {
    set handle [open [file join $run_dir $name] w]
    puts $handle [join $row]
    close $handle
}
