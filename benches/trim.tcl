# Peaking-time trim search
source [file join [file dirname [info script]] lib measure.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set temp $env(SIGNOFF_TEMP)
if {![string is double -strict $temp]} {
    error "trim: SIGNOFF_TEMP is not a number: $temp"
}
set target_ns 260.0
set event_time 4e-6
set cold -20
set hot 85
if {abs($temp - $cold) < 1} {
    set temp $cold
} elseif {abs($temp - $hot) < 1} {
    set temp $hot
}

# Write a deck from its template, returning its deck, log and output
proc write_deck {template name code temperature} {
    global root run_dir header netlist
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend bits "xbit$bit tp_trim$bit vdd 0 control_level level=$level"
    }
    set output [file join $run_dir $name.txt]
    set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @TRIM@ [join $bits \n] \
        @TEMP@ $temperature @OUTPUT@ $output]
    set deck [measure::write_deck trim [file join $root benches trim $template.sp] [file join $run_dir $name.sp] $map]
    file delete $output
    list $deck [file join $run_dir $name.log] $output
}

# Run decks two at a time and return their outputs
proc run_decks {runs} {
    measure::run_pairs trim $runs
    lmap run $runs {lindex $run 2}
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

# Gas peaks of one code at a list of temperatures, each run once
proc code_peaks {code temperatures} {
    global peaks
    set runs {}
    set missing {}
    foreach temperature $temperatures {
        if {![info exists peaks($code,$temperature)] && $temperature ni $missing} {
            lappend missing $temperature
            lappend runs [write_deck peak peak_${code}_[string map {- m} $temperature] $code $temperature]
        }
    }
    foreach temperature $missing output [run_decks $runs] {
        set data [measure::read_wrdata $output {shaper}]
        set peaks($code,$temperature) [peak_ns [dict get $data x] [dict get $data shaper]]
        puts [format "trim: code %d peaks at %.1f ns at %s C" $code $peaks($code,$temperature) $temperature]
    }
    lmap temperature $temperatures {set peaks($code,$temperature)}
}

# Middle of the peaks at both ends of the temperature range
proc code_middle {code} {
    global cold hot
    lassign [code_peaks $code [list $cold $hot]] cold_peak hot_peak
    expr {0.5*($cold_peak + $hot_peak)}
}

# Search the code that centres the two ends on the target
# The code holds at both ends of the range, so the search centres their
# peaks rather than the corner's alone.
lassign [measure::nearest_code code_middle $target_ns 16] code searched
puts "trim: [dict size $searched] codes run, code $code chosen"
measure::figure trim_code $code

# Gain, baseline and pole-zero tails at the chosen code
lassign [run_decks [list [write_deck event event $code $temp] [write_deck pz pz $code $temp]]] event_output pz_output
set data [measure::read_wrdata $event_output {track held}]
set times [dict get $data x]
set held [dict get $data held]
set base [measure::mean $times $held 3.5e-6 3.99e-6]
set step [measure::mean $times $held 4.4e-6 4.6e-6]
lassign [measure::residual $times [dict get $data track] 3e-6 3.99e-6 $event_time {1e-6 10e-6}] baseline_pct

# Peaks at the corner and at the other end, or the worse end from a middle corner
lassign [code_peaks $code [list $cold $hot $temp]] cold_peak hot_peak corner_peak
if {$temp == $cold} {
    set other $hot_peak
} elseif {$temp == $hot} {
    set other $cold_peak
} elseif {abs($cold_peak - $target_ns) > abs($hot_peak - $target_ns)} {
    set other $cold_peak
} else {
    set other $hot_peak
}
measure::figure peak_ns $corner_peak

# Peak at the nominal code of trim_nominal, on the tracking channel
# The event bench's channels hold at 260 and 200 ns, and the hold kicks
# shaper_out by a few mV, so their shaper peaks are not read there.
set nominal [measure::nominal_code [file join $root benches include controls.spice]]
lassign [code_peaks $nominal [list $temp]] nominal_peak
measure::figure nominal_peak_ns $nominal_peak
measure::figure peak_other_ns $other
measure::figure peak_cold_ns $cold_peak
measure::figure peak_hot_ns $hot_peak
measure::figure gain_mv_fc [expr {($step - $base)*1e3/50.0}]
measure::figure baseline_pct $baseline_pct

# Pole-zero tails of fast charges with the filter bypassed
set data [measure::read_wrdata $pz_output {shaper10 shaper100}]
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
