# Range change figures
source [file join [file dirname [info script]] .. lib measure.tcl]

set ready_time 27e-6
set event_time 27.3e-6
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) csa_range.txt] {to_gas stay_gas to_si stay_si}]
set times [dict get $data x]

# Compare the held gas steps of the changed and the stayed channel
proc held_step {times values event_time} {
    set before [measure::mean $times $values [expr {$event_time - 0.5e-6}] [expr {$event_time - 0.01e-6}]]
    set held [measure::mean $times $values [expr {$event_time + 0.5e-6}] [expr {$event_time + 1.0e-6}]]
    expr {$held - $before}
}
set step [held_step $times [dict get $data to_gas] $event_time]
set reference_step [held_step $times [dict get $data stay_gas] $event_time]
if {$reference_step <= 0.2} {
    error "csa_range: the stayed gas channel holds $reference_step V for a full-scale event"
}
measure::figure gas_step_mv [expr {1e3*$step}]
measure::figure gas_error_pct [expr {100.0*($step - $reference_step)/$reference_step}]

# Track the solid-state output against the stayed channel from ready, in percent of its peak
set stay_si [dict get $data stay_si]
set start [measure::at $times $stay_si $ready_time]
set full_scale [lindex [measure::peak $times $stay_si $start $event_time [lindex $times end]] 0]
if {$full_scale <= 0.2} {
    error "csa_range: the stayed solid-state channel peaks at $full_scale V for a full-scale charge"
}
set worst [measure::worst_difference $times [dict get $data to_si] $stay_si $ready_time [lindex $times end]]
measure::figure si_full_scale_mv [expr {1e3*$full_scale}]
measure::figure si_tracking_pct [expr {100.0*$worst/$full_scale}]
