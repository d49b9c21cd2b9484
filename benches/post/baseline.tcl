# Baseline residual after the event
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::settled_start baseline [file join $env(SIGNOFF_DIR) run.log]
set event 5e-6

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) baseline_out.txt] {out}]
set times [dict get $data x]
set values [dict get $data out]

# Measure against the microsecond before the event
set before [expr {$event - 1e-6}]
set before_end [expr {$event - 0.01e-6}]
lassign [measure::residual $times $values $before $before_end $event {1e-6 10e-6}] percent height tpeak baseline
measure::figure residual_pct $percent
set late [measure::at $times $values [expr {$tpeak + 1e-6}]]
measure::figure at1us_pct [expr {100.0*($late - $baseline)/$height}]
measure::figure peak_mv [expr {1e3*$height}]

# Report the output drift over the 2 us before the event, after the clamp opens
measure::figure drift_pct [measure::drift $times $values $event 2e-6 0.5]
