# Channel model against the transistors
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] .. model blocks.tcl]
source [file join [file dirname [info script]] .. model fit_tail.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set event_time 40e-6

# Write a deck from its template and run it
proc run_deck {name substitutions} {
    global root run_dir header netlist vdd
    set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VDD@ $vdd]
    foreach {key value} $substitutions {
        lappend map @$key@ $value
    }
    set deck [measure::write_deck model [file join $root benches model $name.sp] [file join $run_dir $name.sp] $map]
    puts "model: running $name"
    return [measure::run_ngspice model $deck [file join $run_dir $name.log]]
}

# A value that a deck echoed as 'name = value'
proc log_value {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "model: the log has no number for $name"
    }
    return $value
}

# PWL points of a control that starts at a level and moves at the given
# {time level} edges, each in 1 ns, as ngspice takes them in a source or alter
proc pwl {edges initial} {
    global vdd
    set points [list 0 [expr {$initial ? $vdd : 0}]]
    set level $initial
    foreach {time next} $edges {
        if {$next == $level} { continue }
        lappend points $time [expr {$level ? $vdd : 0}] [expr {$time + 1e-9}] [expr {$next ? $vdd : 0}]
        set level $next
    }
    return $points
}

# Vectors from a wrdata file, as times and one list for each name
proc record {name {vectors v}} {
    global run_dir
    set data [measure::read_wrdata [file join $run_dir $name.txt] $vectors]
    set result [list [dict get $data x]]
    foreach vector $vectors { lappend result [dict get $data $vector] }
    return $result
}

# Show a figure of the fits
proc note {name value} {
    puts [format "model: %s %.6g" $name $value]
}

# Run the CSA's wake, fast charge and range change, once from each range
# No parameter is ever taken from the channel run that the model is compared with.
# The sequence: bias on at 1.25 us, reset opens at 10.25 us and the clamp at
# 12.25 us, the charge at the event time, and at 80 us the range changes with
# reset for 1 us and the clamp for 3 us.
set bias_on 1.25e-6
set release 10.25e-6
set clamp_open 12.25e-6
set range_change 80e-6
set change_release 81e-6
set change_clamp_open 83e-6
set charges {gas 50e-15 si 100e-15}
foreach range {gas si} other {si gas} {
    set this_level [expr {$range eq "si"}]
    set other_level [expr {$other eq "si"}]
    set text [run_deck csa [list RANGE [expr {$this_level*$vdd}] OTHER [expr {$other_level*$vdd}] \
        CHARGE [dict get $charges $range] EVENT $event_time OUTPUT [file join $run_dir csa_$range.txt] \
        BIAS_EN_PWL [pwl [list $bias_on 1] 0] \
        RESET_PWL [pwl [list $release 0 $range_change 1 $change_release 0] 1] \
        CLAMP_PWL [pwl [list $clamp_open 0 $range_change 1 $change_clamp_open 0] 1] \
        RANGE_PWL [pwl [list $range_change $other_level] $this_level]]]
    file rename -force [file join $run_dir csa.sp] [file join $run_dir csa_$range.sp]
    file rename -force [file join $run_dir csa.log] [file join $run_dir csa_$range.log]
    set csa_dc($range) [log_value $text out_this]
    set csa_dc_after($other) [log_value $text out_other]
}

# Fit each range's charge step on the difference of the two copies
foreach range {gas si} {
    lassign [record csa_$range {charged quiet}] times charged quiet
    set difference {}
    foreach a $charged b $quiet { lappend difference [expr {$a - $b}] }
    set t_charge [expr {$event_time + 3e-9}]
    lassign [model_blocks::decay_fit $times $difference 0.0 $t_charge \
        [expr {$event_time + 0.5e-6}] [expr {$event_time + 39.9e-6}]] step tau
    set parameters(csa_gain_$range) [expr {$step/[dict get $charges $range]}]
    set parameters(csa_tau_$range) $tau

    # Time the rise to 1 - 1/e of the step, from the charge's middle
    set rise {}
    foreach time $times value $difference {
        if {$time > $event_time && $value/($step*exp(-($time - $t_charge)/$tau)) >= 1.0 - exp(-1.0)} {
            set rise [expr {max(1e-9, $time - $t_charge)}]
            break
        }
    }
    if {$rise eq ""} {
        error "model: the CSA step never reaches 63% in the $range range"
    }
    set parameters(csa_rise_$range) $rise

    # Fit the wake's release step over the 10 us after it
    lassign [model_blocks::window $times $quiet [expr {$release + 1e-6}] [expr {$release + 10e-6}]] t v
    set parameters(csa_wake_step_$range) [lindex [model_blocks::amplitude $t $v $csa_dc($range) $release $tau] 0]
}

# Fit the step that each range change leaves, with that range's decay
foreach range {gas si} other {si gas} {
    lassign [record csa_$other {charged quiet}] times charged quiet
    lassign [model_blocks::window $times $quiet [expr {$change_release + 1e-6}] [expr {$change_release + 10e-6}]] t v
    lassign [model_blocks::amplitude $t $v $csa_dc_after($range) $change_release $parameters(csa_tau_$range)] step
    set parameters(csa_range_step_$range) $step
}
foreach name [lsort [array names parameters csa_*]] { note $name $parameters($name) }

# Filter: step of -0.1 V in use and in bypass, at the CSA's gas-range level
# The clamp opens at 2 us, the step in use comes at the event time and the
# step in bypass at 6 us, each over 5 ns
set input_step -0.1
set bypass_step 6e-6
set text [run_deck deconv [list IN_DC $csa_dc(gas) IN_END [expr {$csa_dc(gas) + $input_step}] \
    EVENT $event_time EVENT_END [expr {$event_time + 5e-9}] \
    BYPASS_STEP $bypass_step BYPASS_END [expr {$bypass_step + 5e-9}] \
    OUTPUT_GAS [file join $run_dir deconv_gas.txt] OUTPUT_BYPASS [file join $run_dir deconv_bypass.txt]]]
lassign [record deconv_gas] times values
set clamped [measure::mean $times $values 1.0e-6 1.9e-6]
set deconv_dc [measure::mean $times $values [expr {$event_time - 2e-6}] [expr {$event_time - 0.1e-6}]]
set fit [fit_tail::fit_step $times $values $deconv_dc $event_time $input_step -from 100e-9 -to 39.9e-6]
foreach key {K0 K1 T1 K2 T2} {
    set parameters(deconv_[string tolower $key]) [dict get $fit $key]
}
set parameters(deconv_gain) [dict get $fit gain]
set parameters(deconv_clamp_step) [expr {($deconv_dc - $clamped)/$parameters(deconv_gain)}]
note deconv_fit_rms_pct [dict get $fit rms_pct]
if {[dict get $fit rms_pct] > 2.0} {
    error "model: the filter's step fit leaves [dict get $fit rms_pct]% rms"
}
lassign [record deconv_bypass] times values
set before [measure::mean $times $values [expr {$bypass_step - 1e-6}] [expr {$bypass_step - 0.01e-6}]]
set after [measure::mean $times $values [expr {$bypass_step + 2e-6}] [expr {$bypass_step + 3e-6}]]
set parameters(deconv_bypass_gain) [expr {($after - $before)/$input_step}]
foreach name [lsort [array names parameters deconv_*]] { note $name $parameters($name) }

# Shaper: step of 50 mV at the filter's settled output level
# The step comes at 5 us over 5 ns, and the fit takes its middle
set shaper_step 0.05
set step_time 5e-6
run_deck shaper [list IN_DC $deconv_dc IN_END [expr {$deconv_dc + $shaper_step}] \
    STEP $step_time STEP_END [expr {$step_time + 5e-9}] OUTPUT [file join $run_dir shaper.txt]]
lassign [record shaper] times values
set shaper_dc [measure::mean $times $values [expr {$step_time - 1e-6}] [expr {$step_time - 0.01e-6}]]
set fit [model_blocks::shaper_fit $times $values $shaper_dc [expr {$step_time + 2.5e-9}] $shaper_step \
    $step_time [expr {$step_time + 19.9e-6}]]
foreach key {gain tau_d tau_1 tau_2 tau_z} {
    set parameters(shaper_$key) [dict get $fit $key]
}
set parameters(shaper_dc) $shaper_dc
note shaper_fit_rms_pct [dict get $fit rms_pct]
# The fit keeps the plateau and area exact and leaves about 5% rms on the pulse itself
if {[dict get $fit rms_pct] > 10.0} {
    error "model: the shaper's step fit leaves [dict get $fit rms_pct]% rms"
}
foreach name [lsort [array names parameters shaper_*]] { note $name $parameters($name) }

# Track-and-hold: line over the swing from the shaper's level
run_deck trackhold [list IN_LOW [format %.4f $shaper_dc] IN_HIGH [format %.4f [expr {$shaper_dc + 0.6}]] \
    OUTPUT [file join $run_dir trackhold.txt]]
lassign [record trackhold] inputs outputs
lassign [model_blocks::line_fit $inputs $outputs] parameters(th_gain) parameters(th_offset)
note th_gain $parameters(th_gain)
note th_offset $parameters(th_offset)

# Write the parameter file
# Power-down leaves the output at 0 V, a defined level rather than a fit.
set parameters(off_level) 0.0
set parameter_path [file join $run_dir model_parameters.txt]
model_blocks::write_parameters $parameter_path [array get parameters] \
    "laidecon model parameters at $corner, written by benches/model.tcl from its block benches"
set fresh [model_blocks::read_parameters $parameter_path]
puts "model: wrote $parameter_path"

# Compare the tt parameters with the committed copy that the sequencer's testbench reads
if {$corner eq "tt"} {
    set committed [model_blocks::read_parameters [file join $root model parameters_tt.txt]]
    lassign [model_blocks::largest_change $committed $fresh] change name
    puts "model: largest change from model/parameters_tt.txt is $change% in $name"
    measure::figure committed_change_pct $change
}

# Run the model on the 50 fC gas event
set image [file join $run_dir channel_tb.vvp]
puts "model: compiling the model"
model_blocks::compile_channel $root $image
set events [file join $run_dir model_events.txt]
set handle [open $events w]
puts $handle "$event_time 50e-15 gas"
close $handle
set stop [expr {$event_time + 12e-6}]
set model_record [file join $run_dir model_out.txt]
puts "model: running the model"
set output [exec vvp -n $image +model_parameters=$parameter_path +events=$events +stop=$stop \
    +record=$model_record +record_from=[expr {$event_time - 2e-6}] 2>@1]
if {[regexp -line {^(ERROR|FATAL|.*fatal).*$} $output line] || ![regexp {channel_tb: done} $output]} {
    error "model: the model run failed: $output"
}

# Take the sequencer's edges for the transistor run
foreach name {bias_en reset clamp} { set edges($name) {} }
foreach {line name level time} [regexp -all -line -inline {^edge (\w+) ([01]) (\S+)$} $output] {
    if {[info exists edges($name)]} {
        lappend edges($name) $time $level
    }
}
foreach name {bias_en reset clamp} initial {0 1 1} {
    if {[llength $edges($name)] == 0} {
        error "model: the model run printed no $name edge"
    }
    set control($name) [pwl $edges($name) $initial]
}

# Run the transistor channel on the same event and controls
run_deck channel [list EVENT $event_time STOP $stop BIAS_EN $control(bias_en) RESET $control(reset) \
    CLAMP $control(clamp) OUTPUT [file join $run_dir channel.txt]]

# Compare the residuals 1 us after the peak
lassign [model_blocks::read_record $model_record] times values
set from [expr {$event_time - 1e-6}]
set to [expr {$event_time - 0.01e-6}]
lassign [model_blocks::after_peak $times $values $from $to $event_time 1e-6] model_pct model_height
set model_worst [lindex [measure::residual $times $values $from $to $event_time {1e-6 10e-6}] 0]
lassign [record channel] times values
lassign [model_blocks::after_peak $times $values $from $to $event_time 1e-6] channel_pct channel_height
set channel_worst [lindex [measure::residual $times $values $from $to $event_time {1e-6 10e-6}] 0]
measure::figure model_peak_mv [expr {1e3*$model_height}]
measure::figure channel_peak_mv [expr {1e3*$channel_height}]
measure::figure model_worst_pct $model_worst
measure::figure channel_worst_pct $channel_worst
measure::figure model_residual_pct $model_pct
measure::figure channel_residual_pct $channel_pct
measure::figure residual_error_pct [expr {abs($model_pct - $channel_pct)}]
