# Event peaking time
source [file join [file dirname [info script]] .. lib measure.tcl]

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) event_shaper.txt] {shaper}]
set times [dict get $data x]
set values [dict get $data shaper]

# Time the shaper's peak from the start of the gas event at 4 us
set baseline [measure::mean $times $values 3.5e-6 3.99e-6]
lassign [measure::peak $times $values $baseline 4e-6 [lindex $times end]] height when
measure::figure peak_ns [expr {($when - 4e-6)*1e9}]
