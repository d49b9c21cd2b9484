# Pile-up error of a second full-scale charge
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::settled_start pileup [file join $env(SIGNOFF_DIR) run.log]

set path [file join $env(SIGNOFF_DIR) pileup_held.txt]
set handle [open $path r]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[llength $lines] != 2} {
    error "pileup: '$path' holds [llength $lines] lines, not one for each range"
}

# Report each spacing's held error against the reference's step
foreach line $lines {
    set range [lindex $line 0]
    set spacings [lrange $line 1 4]
    lassign [lrange $line 5 end] base reference
    set held [lrange $line 7 end]
    if {$range ni {gas si} || [llength $held] != [llength $spacings]} {
        error "pileup: can't read the line '$line'"
    }
    foreach spacing $spacings error [measure::pileup_errors $base $reference $held] {
        measure::figure ${range}_error_pct_$spacing $error
    }
}

# Report the larger drift of the two references before the first charges at 5.5 us
set outputs [measure::read_wrdata [file join $env(SIGNOFF_DIR) pileup_out.txt] {gas si}]
set drifts {}
foreach range {gas si} {
    lappend drifts [measure::drift [dict get $outputs x] [dict get $outputs $range] 5.5e-6 2e-6 0.5]
}
measure::figure drift_pct [measure::worst_magnitude $drifts]
