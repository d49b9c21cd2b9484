# Pole-zero tracking against charge
#
# tau_f_us is the CSA's decay time after each charge, tau_ratio its value
# over the one at 10 fC, and tail_pct the shaper's mean output from 2 to 8 us
# after its peak, in percent of the peak, which is zero when the shaper's
# zero cancels the CSA's pole.
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::settled_start pz [file join $env(SIGNOFF_DIR) run.log]
set event 5e-6
set before [expr {$event - 0.5e-6}]
set before_end [expr {$event - 0.01e-6}]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) pz_out.txt] \
    {shaper10 shaper50 shaper100 csa10 csa50 csa100}]
set times [dict get $data x]

foreach charge {10 50 100} {
    set csa [dict get $data csa$charge]
    set csa_base [measure::mean $times $csa $before $before_end]
    set tau($charge) [measure::decay_time $times $csa $csa_base [expr {$event + 1e-6}] [expr {$event + 7e-6}]]
    measure::figure tau_f_us_$charge [expr {1e6*$tau($charge)}]

    set shaper [dict get $data shaper$charge]
    set base [measure::mean $times $shaper $before $before_end]
    lassign [measure::peak $times $shaper $base $event [lindex $times end]] height when
    set tail [expr {[measure::mean $times $shaper [expr {$when + 2e-6}] [expr {$when + 8e-6}]] - $base}]
    measure::figure tail_pct_$charge [expr {100.0*$tail/$height}]
}
foreach charge {10 50 100} {
    measure::figure tau_ratio_$charge [expr {$tau($charge)/$tau(10)}]
}

# Report the largest drift of the CSA and shaper outputs over the 2 us before
# the charges, in percent of the CSA's 500 mV swing
set drifts {}
foreach name {shaper10 shaper50 shaper100 csa10 csa50 csa100} {
    lappend drifts [measure::drift $times [dict get $data $name] $event 2e-6 0.5]
}
measure::figure drift_pct [measure::worst_magnitude $drifts]
