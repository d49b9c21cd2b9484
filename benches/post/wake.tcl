# Wake-up figures
#
# Usage: wake.tcl gas|si. In the gas run the woken output from ready on is
# compared with its own settled value, the mean of its last microsecond in
# the 60 us after ready, and the bench fails if out still moves over the
# last 10 us of that window. Both the woken and the active channel then get
# the same event and hold 260 ns after it, for the event's held step. In the
# solid-state run both channels get a full-scale charge inside the window,
# and the figure is the woken output's error against the active one. Full
# scale is the active channel's own output for the full-scale charge.
source [file join [file dirname [info script]] .. lib measure.tcl]

set mode [lindex $argv 0]
set event_time 78e-6
# Movement allowed over the last 10 us of the settling window, in percent of
# full scale: a twentieth of the wake_baseline row's limit
set settle_limit_pct 0.05
if {$mode ni {gas si}} {
    error "wake: give gas or si, got '$mode'"
}
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) wake_out.txt] {out reference ready}]
set times [dict get $data x]
set out [dict get $data out]
set reference [dict get $data reference]
set ready [dict get $data ready]

# Time ready from en
set ready_time [measure::first_rise $times $ready 0.9]
set enable_time 1e-6
measure::figure ready_us [expr {($ready_time - $enable_time)*1e6}]

if {$mode eq "gas"} {
    # The woken output against its own settled value over 60 us after ready
    set window_end [expr {$ready_time + 60e-6}]
    if {$window_end >= $event_time} {
        error "wake: the 60 us window after ready reaches the event at $event_time s"
    }

    # The held steps of the same event on both channels, so that a late
    # pulse reads low; the active channel's step is full scale (100 fC)
    lassign [measure::held_error $times $out $reference $event_time] step reference_step error
    if {$reference_step <= 0.2} {
        error "wake: the active channel holds a step of $reference_step V for a full-scale event"
    }
    measure::figure event_step_mv [expr {1e3*$step}]
    measure::figure event_error_pct $error
    measure::figure full_scale_mv [expr {1e3*$reference_step}]

    # The woken output against its own settled value, failing if it still
    # moves over the last 10 us
    lassign [measure::settled_excursion $times $out $ready_time $window_end 10e-6 $reference_step $settle_limit_pct] baseline settle_drift
    measure::figure settle_drift_pct $settle_drift
    measure::figure baseline_pct $baseline
} else {
    # The woken output against the active channel over 20 us after ready
    set window_end [expr {$ready_time + 20e-6}]

    # Scale by the active channel's peak for the full-scale 200 fC charge
    lassign [measure::tracking_error $times $out $reference $ready_time $window_end] full_scale tracking
    if {$full_scale <= 0.2} {
        error "wake: the active channel's pulse is $full_scale V for a full-scale charge"
    }
    measure::figure full_scale_mv [expr {1e3*$full_scale}]
    measure::figure tracking_pct $tracking
}
