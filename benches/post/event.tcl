# Event peaking time
source [file join [file dirname [info script]] .. lib measure.tcl]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) event_shaper.txt] {gas si out_gas out_si}]
set times [dict get $data x]

# Time each shaper peak from the start of its event at 21 us
foreach range {gas si} name {peak_ns si_peak_ns} {
    set values [dict get $data $range]
    set baseline [measure::mean $times $values 20.5e-6 20.99e-6]
    lassign [measure::peak $times $values $baseline 21e-6 [lindex $times end]] height when
    measure::figure $name [expr {($when - 21e-6)*1e9}]
}

# Report the larger output drift of the two channels before their events
set drifts {}
foreach name {out_gas out_si} {
    lappend drifts [measure::drift $times [dict get $data $name] 21e-6 2e-6 0.5]
}
measure::figure drift_pct [measure::worst_magnitude $drifts]
