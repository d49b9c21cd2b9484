# Start-up figure
source [file join [file dirname [info script]] .. lib measure.tcl]

set path [file join $env(SIGNOFF_DIR) startup_ratios.txt]
set handle [open $path r]
set ratios [string trim [read $handle]]
close $handle
if {[llength $ratios] != 3} {
    error "startup: expected three ratios in $path, got '$ratios'"
}

# Report each case and the one farthest from its settled value
foreach name {fast slow toggle} ratio $ratios {
    measure::figure ratio_$name $ratio
}
measure::figure iref_ratio [lindex [measure::farthest $ratios 1.0] 0]
