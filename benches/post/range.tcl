# Range-change figures
#
# Each deck wakes the channel in one range, changes range at 18 us and gives
# the event of the new range at 25.55 us, which must fall 0.3 us after ready
# rises again. The reference channel stayed in the new range from the start.
source [file join [file dirname [info script]] .. lib measure.tcl]

set change_time 18e-6
set event_time 25.55e-6

foreach direction {gas si} {
    set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) range_${direction}_out.txt] {out reference ready}]
    set times [dict get $data x]
    set out [dict get $data out]
    set reference [dict get $data reference]
    set ready [dict get $data ready]

    # Check that ready fell at the change, then time its rise
    set woken [measure::first_rise $times $ready 0.9]
    if {$woken >= $change_time} {
        error "range: ready first rose at $woken s, after the change at $change_time s"
    }
    if {[measure::at $times $ready [expr {$change_time + 0.1e-6}]] > 0.9} {
        error "range: ready stayed high after the change to $direction"
    }
    set ready_time [measure::rise_after $times $ready 0.9 $change_time]
    set lead [expr {$event_time - $ready_time}]
    if {$lead < 0.25e-6 || $lead > 0.35e-6} {
        error "range: the event comes [expr {$lead*1e6}] us after ready in the $direction deck, not 0.3 us"
    }
    measure::figure ${direction}_ready_us [expr {($ready_time - $change_time)*1e6}]

    if {$direction eq "gas"} {
        # Compare the held steps of the 100 fC event
        lassign [measure::held_error $times $out $reference $event_time] step reference_step error
        if {$reference_step <= 0.2} {
            error "range: the reference holds a step of $reference_step V for a full-scale event"
        }
        measure::figure gas_step_mv [expr {1e3*$step}]
        measure::figure gas_full_scale_mv [expr {1e3*$reference_step}]
        measure::figure gas_error_pct $error
    } else {
        # Compare the outputs from ready to 20 us after the 200 fC charge
        lassign [measure::tracking_error $times $out $reference $ready_time [expr {$event_time + 20e-6}]] full_scale tracking
        if {$full_scale <= 0.2} {
            error "range: the reference's pulse is $full_scale V for a full-scale charge"
        }
        measure::figure si_full_scale_mv [expr {1e3*$full_scale}]
        measure::figure si_tracking_pct $tracking
    }
}
