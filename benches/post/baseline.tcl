# Baseline residual after the event
source [file join [file dirname [info script]] .. lib measure.tcl]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) baseline_out.txt] {out}]
set times [dict get $data x]
set values [dict get $data out]

# Measure against the microsecond before the event at 21 us
lassign [measure::residual $times $values 20e-6 20.99e-6 21e-6 {1e-6 10e-6}] percent height tpeak baseline
measure::figure residual_pct $percent
set late [measure::at $times $values [expr {$tpeak + 1e-6}]]
measure::figure at1us_pct [expr {100.0*($late - $baseline)/$height}]
measure::figure peak_mv [expr {1e3*$height}]

# Report the output drift over the 2 us before the event
measure::figure drift_pct [measure::drift $times $values 21e-6 2e-6 0.5]
