# Peaking-time trim search
source [file join [file dirname [info script]] lib measure.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp $env(SIGNOFF_TEMP)
set target_ns 260.0
set event_time 4e-6
set cold -20
set hot 85

# Write a deck from its template and run it
proc run_deck {template name code temperature} {
    global root run_dir header netlist
    set handle [open [file join $root benches trim $template.sp] r]
    set text [read $handle]
    close $handle
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend bits "xbit$bit tp_trim$bit vdd 0 control_level level=$level"
    }
    set output [file join $run_dir $name.txt]
    set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @TRIM@ [join $bits \n] \
        @TEMP@ $temperature @OUTPUT@ $output]
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "trim: deck $template keeps the placeholder $missing"
    }
    set deck [file join $run_dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    file delete $output
    puts "trim: running $name (code $code, $temperature C)"
    measure::run_ngspice trim $deck [file join $run_dir $name.log]
    return $output
}

# Peak time of a shaper record after the event, in ns
proc peak_ns {times values} {
    global event_time
    set baseline [measure::mean $times $values 3.5e-6 3.99e-6]
    lassign [measure::peak $times $values $baseline $event_time [lindex $times end]] height when
    if {$when > [lindex $times end] - 50e-9} {
        error "trim: the shaper output still rises at the end of the record"
    }
    expr {($when - $event_time)*1e9}
}

# Gas peak of one code at one temperature
proc code_peak {temperature code} {
    set name peak_${code}_[string map {- m} $temperature]
    set data [measure::read_wrdata [run_deck peak $name $code $temperature] {shaper}]
    set peak [peak_ns [dict get $data x] [dict get $data shaper]]
    puts [format "trim: code %d peaks at %.1f ns at %s C" $code $peak $temperature]
    return $peak
}

# Search the code at the corner
lassign [measure::nearest_code [list code_peak $temp] $target_ns 16] code searched
puts "trim: [dict size $searched] codes run, code $code chosen"
measure::figure trim_code $code

# Gain, peak and baseline at the chosen code
set data [measure::read_wrdata [run_deck event event $code $temp] {track held shaper}]
set times [dict get $data x]
set peak [peak_ns $times [dict get $data shaper]]
set held [dict get $data held]
set base [measure::mean $times $held 3.5e-6 3.99e-6]
set step [measure::mean $times $held 4.4e-6 4.6e-6]
lassign [measure::residual $times [dict get $data track] 3e-6 3.99e-6 $event_time {1e-6 10e-6}] baseline_pct
measure::figure peak_ns $peak

# Peak at the other end of the temperature range, or at both from a middle corner
set ends {}
if {$temp > $cold + 1} { lappend ends $cold }
if {$temp < $hot - 1} { lappend ends $hot }
set other {}
foreach end $ends {
    set figure [code_peak $end $code]
    set label [expr {$end == $cold ? "peak_cold_ns" : "peak_hot_ns"}]
    measure::figure $label $figure
    if {$other eq "" || abs($figure - $target_ns) > abs($other - $target_ns)} {
        set other $figure
    }
}
measure::figure peak_other_ns $other
measure::figure gain_mv_fc [expr {($step - $base)*1e3/50.0}]
measure::figure baseline_pct $baseline_pct

# Pole-zero tails of fast charges with the filter bypassed
set data [measure::read_wrdata [run_deck pz pz $code $temp] {shaper10 shaper100}]
set times [dict get $data x]
set tails {}
foreach charge {10 100} {
    set shaper [dict get $data shaper$charge]
    set base [measure::mean $times $shaper 3.5e-6 3.99e-6]
    lassign [measure::peak $times $shaper $base $event_time [lindex $times end]] height when
    set tail [expr {100.0*([measure::mean $times $shaper [expr {$when + 2e-6}] [expr {$when + 8e-6}]] - $base)/$height}]
    measure::figure pz_tail_pct_$charge $tail
    lappend tails $tail
}
measure::figure pz_pct [measure::worst_magnitude $tails]
