# Event peaking time
source [file join [file dirname [info script]] .. lib measure.tcl]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) event_shaper.txt] {gas si}]
set times [dict get $data x]

# Time each shaper peak from the start of its event at 4 us
foreach range {gas si} name {peak_ns si_peak_ns} {
    set values [dict get $data $range]
    set baseline [measure::mean $times $values 3.5e-6 3.99e-6]
    lassign [measure::peak $times $values $baseline 4e-6 [lindex $times end]] height when
    measure::figure $name [expr {($when - 4e-6)*1e9}]
}
