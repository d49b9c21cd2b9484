# Integral nonlinearity of the held output
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::settled_start inl [file join $env(SIGNOFF_DIR) run.log]
set event 5e-6

proc read_row {path} {
    set handle [open $path r]
    set row [string trim [read $handle]]
    close $handle
    if {[llength $row] < 3} {
        error "inl: '$path' holds fewer than three values: '$row'"
    }
    return $row
}

set charges [read_row [file join $env(SIGNOFF_DIR) inl_charges.txt]]
set held [read_row [file join $env(SIGNOFF_DIR) inl_held.txt]]

# Fit a line, and take full scale as its swing over the charge range
lassign [measure::inl $charges $held 1.0] unused slope intercept
set full_scale [expr {abs($slope)*([lindex $charges end] - [lindex $charges 0])}]
lassign [measure::inl $charges $held $full_scale] percent
measure::figure inl_pct $percent
measure::figure gain_mv_fc [expr {1e3*$slope}]
measure::figure full_scale_mv [expr {1e3*$full_scale}]

# Report the largest output drift of the five channels before their events, after the clamp opens
set outputs [measure::read_wrdata [file join $env(SIGNOFF_DIR) inl_out.txt] {0 1 2 3 4}]
set drifts {}
foreach index {0 1 2 3 4} {
    lappend drifts [measure::drift [dict get $outputs x] [dict get $outputs $index] $event 2e-6 0.5]
}
measure::figure drift_pct [measure::worst_magnitude $drifts]
