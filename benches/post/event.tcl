# Event drift
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::settled_start event [file join $env(SIGNOFF_DIR) run.log]
set event 5e-6

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) event_shaper.txt] {gas si out_gas out_si}]
set times [dict get $data x]

# Report the larger output drift of the two channels after the clamp opens
set drifts {}
foreach name {out_gas out_si} {
    lappend drifts [measure::drift $times [dict get $data $name] $event 2e-6 0.5]
}
measure::figure drift_pct [measure::worst_magnitude $drifts]
