# Wake-up figures
#
# Usage: wake.tcl gas|si. In the gas run the event comes after the window,
# so the window compares the woken output with the active channel's DC, and
# both channels hold 260 ns after the event for its step. In
# the solid-state run both channels get a full-scale charge inside the
# window, and the figure is the woken output's error against the active one.
# Full scale is the active channel's own output for the full-scale charge.
source [file join [file dirname [info script]] .. lib measure.tcl]

set mode [lindex $argv 0]
set event_time 37e-6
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

# Compare the woken output with the active channel over 20 us
set window_end [expr {$ready_time + 20e-6}]
if {$mode eq "gas"} {
    if {$window_end >= $event_time} {
        error "wake: the 20 us window after ready reaches the event at $event_time s"
    }
    set worst [measure::worst_difference $times $out $reference $ready_time $window_end]

    # Compare the held steps, so that a late pulse reads low
    lassign [measure::held_error $times $out $reference $event_time] step reference_step error
    if {$reference_step <= 0.2} {
        error "wake: the active channel holds a step of $reference_step V for a full-scale event"
    }
    measure::figure event_step_mv [expr {1e3*$step}]
    measure::figure event_error_pct $error

    # Scale the baseline by the active channel's full-scale step (100 fC)
    measure::figure full_scale_mv [expr {1e3*$reference_step}]
    measure::figure baseline_pct [expr {100.0*$worst/$reference_step}]
} else {
    # Scale by the active channel's peak for the full-scale 200 fC charge
    lassign [measure::tracking_error $times $out $reference $ready_time $window_end] full_scale tracking
    if {$full_scale <= 0.2} {
        error "wake: the active channel's pulse is $full_scale V for a full-scale charge"
    }
    measure::figure full_scale_mv [expr {1e3*$full_scale}]
    measure::figure tracking_pct $tracking
}
