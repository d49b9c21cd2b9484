# Long model records
source [file join [file dirname [info script]] blocks.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv kind setting parameter_path folder
if {[llength $argv] != 4 || $kind ni {inl train}} {
    puts stderr "usage: records.tcl inl gas|si PARAMETERS FOLDER, or records.tcl train RATE_HZ PARAMETERS FOLDER"
    exit 2
}
model_blocks::read_parameters $parameter_path
file mkdir $folder

# Compile the model with its testbench
set image [file join $folder channel_tb.vvp]
puts "records: compiling the model"
model_blocks::compile_channel $root $image

# Run the model once and read its record
proc run {name range events holds stop record_from} {
    global image folder parameter_path
    set event_path [file join $folder $name.events]
    set handle [open $event_path w]
    foreach line $events { puts $handle $line }
    close $handle
    set hold_path [file join $folder $name.holds]
    set handle [open $hold_path w]
    foreach line $holds { puts $handle $line }
    close $handle
    set record [file join $folder $name.txt]
    set output [exec vvp -n $image +model_parameters=$parameter_path +range=$range +events=$event_path \
        +holds=$hold_path +stop=$stop +record=$record +record_from=$record_from 2>@1]
    if {![regexp {channel_tb: done} $output]} {
        error "records: the model run $name failed: $output"
    }
    model_blocks::read_record $record
}

# The sequencer's ready comes about 15 us after en at 1 us, so events start at 20 us
set event_time 20e-6

if {$kind eq "inl"} {
    # Forty-one charges, held at the peaking time of their range
    if {$setting eq "gas"} {
        set range 0
        set full_charge 100e-15
        set shape gas
        set hold_delay 260e-9
    } elseif {$setting eq "si"} {
        set range 1
        set full_charge 200e-15
        set shape fast
        set hold_delay 200e-9
    } else {
        error "records: the INL record takes gas or si, got '$setting'"
    }
    set hold_rise [expr {$event_time + $hold_delay}]
    set charges {}
    set held {}
    for {set i 0} {$i <= 40} {incr i} {
        set charge [expr {$full_charge*$i/40.0}]
        lassign [run inl_${setting}_$i $range [list "$event_time $charge $shape"] \
            [list "$hold_rise [expr {$hold_rise + 1e-6}]"] [expr {$hold_rise + 0.5e-6}] [expr {$event_time - 1e-6}]] times values
        lappend charges [expr {$charge*1e15}]
        lappend held [measure::mean $times $values [expr {$hold_rise + 0.14e-6}] [expr {$hold_rise + 0.34e-6}]]
        if {$i % 10 == 0} { puts "records: $setting charge [expr {$charge*1e15}] fC held [lindex $held end] V" }
    }
    lassign [measure::inl_over_range $charges $held] percent slope full_scale
    measure::figure inl_pct $percent
    measure::figure gain_mv_fc [expr {1e3*$slope}]
    measure::figure full_scale_mv [expr {1e3*$full_scale}]
} else {
    # Gas events of 50 fC at a fixed rate, against the first one alone
    if {![string is double -strict $setting] || $setting <= 0} {
        error "records: the train takes a rate in Hz, got '$setting'"
    }
    set period [expr {1.0/$setting}]
    set count [expr {$setting >= 50e3 ? 20 : 6}]
    set events {}
    for {set i 0} {$i < $count} {incr i} {
        lappend events "[expr {$event_time + $i*$period}] 50e-15 gas"
    }
    set stop [expr {$event_time + ($count - 1)*$period + 2e-6}]
    lassign [run train_[expr {int($setting)}] 0 $events {} $stop [expr {$event_time - 2e-6}]] times values
    set quiet [measure::mean $times $values [expr {$event_time - 1.5e-6}] [expr {$event_time - 0.01e-6}]]
    lassign [measure::peak $times $values $quiet $event_time [expr {$event_time + 1e-6}]] single
    set shift 0.0
    set error 0.0
    for {set i 1} {$i < $count} {incr i} {
        set start [expr {$event_time + $i*$period}]
        set before [expr {[measure::at $times $values [expr {$start - 0.01e-6}]] - $quiet}]
        set top [expr {[measure::largest $times $values $start [expr {$start + 1e-6}]] - $quiet}]
        set this_error [expr {100.0*($top - $single)/$single}]
        if {abs($before) > abs($shift)} { set shift $before }
        if {abs($this_error) > abs($error)} { set error $this_error }
    }
    puts "records: $count events every [expr {$period*1e6}] us, single peak [expr {1e3*$single}] mV"
    measure::figure baseline_shift_mv [expr {1e3*$shift}]
    measure::figure baseline_shift_pct [expr {100.0*$shift/$single}]
    measure::figure peak_error_pct $error
}
