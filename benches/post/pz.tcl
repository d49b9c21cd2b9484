# Pole-zero tracking against charge
#
# tau_f_us is the CSA's decay time after each charge, tau_ratio its value
# over the one at 10 fC, and tail_pct the shaper's mean output from 2 to 8 us
# after its peak, in percent of the peak, which is zero when the shaper's
# zero cancels the CSA's pole.
source [file join [file dirname [info script]] .. lib measure.tcl]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) pz_out.txt] \
    {shaper10 shaper50 shaper100 csa10 csa50 csa100}]
set times [dict get $data x]

foreach charge {10 50 100} {
    set csa [dict get $data csa$charge]
    set csa_base [measure::mean $times $csa 3.5e-6 3.99e-6]
    set tau($charge) [measure::decay_time $times $csa $csa_base 5e-6 11e-6]
    measure::figure tau_f_us_$charge [expr {1e6*$tau($charge)}]

    set shaper [dict get $data shaper$charge]
    set base [measure::mean $times $shaper 3.5e-6 3.99e-6]
    lassign [measure::peak $times $shaper $base 4e-6 [lindex $times end]] height when
    set tail [expr {[measure::mean $times $shaper [expr {$when + 2e-6}] [expr {$when + 8e-6}]] - $base}]
    measure::figure tail_pct_$charge [expr {100.0*$tail/$height}]
}
foreach charge {10 50 100} {
    measure::figure tau_ratio_$charge [expr {$tau($charge)/$tau(10)}]
}
