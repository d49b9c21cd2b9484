# Integral nonlinearity of the held output
source [file join [file dirname [info script]] .. lib measure.tcl]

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
