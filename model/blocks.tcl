# Channel model measurements
package require Tcl 8.6
package provide model_blocks 1.0
source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] fit_tail.tcl]

namespace eval model_blocks {
    # Every parameter that the model reads, in the order they are written
    variable names {
        csa_gain_gas csa_gain_si csa_tau_gas csa_tau_si csa_rise_gas csa_rise_si
        csa_wake_step_gas csa_wake_step_si csa_range_step_gas csa_range_step_si
        deconv_gain deconv_k0 deconv_k1 deconv_t1 deconv_k2 deconv_t2
        deconv_bypass_gain deconv_clamp_step
        shaper_gain shaper_tau_d shaper_tau_1 shaper_tau_2 shaper_tau_z shaper_dc
        th_gain th_offset off_level
    }
}

# Check that a list holds numbers only
proc model_blocks::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "model_blocks: $what holds a value that is not a number: '$value'"
        }
    }
}

# Samples of a record inside a time window
proc model_blocks::window {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "model_blocks: times and values differ in length"
    }
    numbers times $times
    numbers values $values
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend t $time
            lappend v $value
        }
    }
    if {[llength $t] < 3} {
        error "model_blocks: fewer than three samples between $from and $to"
    }
    list $t $v
}

# Amplitude at t_ref of a decay with a given tau, by least squares
#
# Returns the amplitude and the sum of squared errors.
proc model_blocks::amplitude {times values baseline t_ref tau} {
    set sum_fv 0.0
    set sum_ff 0.0
    foreach t $times v $values {
        set f [expr {exp(-($t - $t_ref)/$tau)}]
        set sum_fv [expr {$sum_fv + $f*($v - $baseline)}]
        set sum_ff [expr {$sum_ff + $f*$f}]
    }
    set a [expr {$sum_fv/$sum_ff}]
    set error 0.0
    foreach t $times v $values {
        set e [expr {$v - $baseline - $a*exp(-($t - $t_ref)/$tau)}]
        set error [expr {$error + $e*$e}]
    }
    list $a $error
}

# Squared error of the best decay at log tau x
proc model_blocks::decay_error {times values baseline t_ref x} {
    lindex [amplitude $times $values $baseline $t_ref [expr {exp($x)}]] 1
}

# Fit an exponential decay toward a known baseline
#
# The record inside the window is v = baseline + A exp(-(t - t_ref)/tau).
# Returns A and tau. The search runs on log tau, first over a grid from the
# window's length over 100 to 100 times it, then by golden sections.
proc model_blocks::decay_fit {times values baseline t_ref from to} {
    lassign [window $times $values $from $to] t v
    set span [expr {$to - $from}]
    set low [expr {log($span/100.0)}]
    set high [expr {log($span*100.0)}]
    set best {}
    set steps 80
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$low + ($high - $low)*$i/$steps}]
        set e [lindex [amplitude $t $v $baseline $t_ref [expr {exp($x)}]] 1]
        if {$best eq "" || $e < $best_error} {
            set best $x
            set best_error $e
        }
    }
    set grid [expr {($high - $low)/$steps}]
    set tau [expr {exp([fit_tail::golden [list model_blocks::decay_error $t $v $baseline $t_ref] \
        [expr {$best - $grid}] [expr {$best + $grid}] 60])}]
    if {abs(log($tau) - $low) < $grid || abs(log($tau) - $high) < $grid} {
        error "model_blocks: the decay's tau ($tau s) sits at the edge of its search"
    }
    list [lindex [amplitude $t $v $baseline $t_ref $tau] 0] $tau
}

# Straight line through points by least squares, as slope and intercept
proc model_blocks::line_fit {xs ys} {
    numbers inputs $xs
    numbers outputs $ys
    lrange [measure::line_fit $xs $ys] 0 1
}

# Step response of the shaper, per unit input and unit gain
#
# H(s) = (tau_d/tau_z)(1 + s tau_z)/((1 + s tau_d)(1 + s tau_1)(1 + s tau_2)),
# summed over its three poles, which must differ.
proc model_blocks::shaper_step {taus t} {
    lassign $taus tau_d tau_1 tau_2 tau_z
    if {$t <= 0} { return 0.0 }
    set poles [list $tau_d $tau_1 $tau_2]
    set sum 1.0
    foreach k $poles {
        set weight [expr {1.0 - $tau_z/$k}]
        foreach j $poles {
            if {$j != $k} { set weight [expr {$weight/(1.0 - $j/$k)}] }
        }
        set sum [expr {$sum - $weight*exp(-$t/$k)}]
    }
    expr {$sum*$tau_d/$tau_z}
}

# Sorted poles at least 2% apart, so that the sum over poles stays exact
proc model_blocks::spread {poles} {
    set result {}
    foreach tau [lsort -real $poles] {
        if {[llength $result] > 0 && $tau < 1.02*[lindex $result end]} {
            set tau [expr {1.02*[lindex $result end]}]
        }
        lappend result $tau
    }
    return $result
}

# Gain and zero that give a step response's plateau and area for given poles
#
# The plateau is gain tau_d/tau_z, and the area between the response and its
# plateau is gain tau_d - plateau (tau_d + tau_1 + tau_2).
proc model_blocks::shaper_terms {poles plateau area} {
    lassign [spread $poles] tau_d tau_1 tau_2
    set product [expr {$area + $plateau*($tau_d + $tau_1 + $tau_2)}]
    list [expr {$product/$tau_d}] [list $tau_d $tau_1 $tau_2 [expr {$product/$plateau}]]
}

# Cost of a point in log poles for the shaper fit
proc model_blocks::shaper_cost {times values plateau area point} {
    set poles {}
    foreach x $point { lappend poles [expr {exp($x)}] }
    if {[lindex [lsort -real $poles] 0] < 1e-9} {
        return 1e300
    }
    lassign [shaper_terms $poles $plateau $area] gain taus
    if {[lindex $taus 3] <= [lindex $taus 2]} {
        return 1e300
    }
    set error 0.0
    foreach t $times v $values {
        set error [expr {$error + ($v - $gain*[shaper_step $taus $t])**2}]
    }
    return $error
}

# Fit the shaper's CR-RC2 with pole-zero to its step response
#
# The input steps by input_step at t_step, and the record runs until the
# response sits on its plateau. Gain and tau_z follow from the measured
# plateau (the last fifth of the window) and area, so that the pole-zero
# and the low-frequency gain are exact, and the three poles are fitted to
# the pulse. Returns a dict of gain, tau_d, tau_1, tau_2, tau_z, plateau and
# rms_pct (the fit's rms error in percent of the peak).
proc model_blocks::shaper_fit {times values baseline t_step input_step from to {start {60e-9 85e-9 110e-9}}} {
    if {![string is double -strict $input_step] || $input_step == 0} {
        error "model_blocks: the shaper's input step must be a nonzero number"
    }
    lassign [window $times $values $from $to] t v
    set shifted {}
    set normalised {}
    foreach time $t value $v {
        if {$time > $t_step} {
            lappend shifted [expr {$time - $t_step}]
            lappend normalised [expr {($value - $baseline)/$input_step}]
        }
    }
    set tail_from [expr {[lindex $shifted end]*0.8}]
    set plateau [measure::mean $shifted $normalised $tail_from [lindex $shifted end]]
    if {$plateau <= 0} {
        error "model_blocks: the shaper's step response has no positive plateau"
    }

    # Integrate the response above its plateau by trapezoids, from the step
    set area 0.0
    set previous_t 0.0
    set previous_v [expr {-$plateau}]
    foreach time $shifted value $normalised {
        set above [expr {$value - $plateau}]
        set area [expr {$area + 0.5*($above + $previous_v)*($time - $previous_t)}]
        set previous_t $time
        set previous_v $above
    }

    lassign [fit_tail::thin_log $shifted $normalised 300] fit_t fit_v
    set point {}
    foreach tau $start { lappend point [expr {log($tau)}] }
    set command [list model_blocks::shaper_cost $fit_t $fit_v $plateau $area]
    lassign [fit_tail::nelder_mead $command $point {0.4 -0.3 0.3} 250] point
    lassign [fit_tail::nelder_mead $command $point {0.05 -0.05 0.05} 150] point cost
    set poles {}
    foreach x $point { lappend poles [expr {exp($x)}] }
    lassign [shaper_terms $poles $plateau $area] gain taus
    lassign $taus tau_d tau_1 tau_2 tau_z
    set peak 0.0
    foreach value $fit_v { if {abs($value) > $peak} { set peak [expr {abs($value)}] } }
    set rms [expr {100.0*sqrt($cost/[llength $fit_v])/$peak}]
    dict create gain $gain tau_d $tau_d tau_1 $tau_1 tau_2 $tau_2 tau_z $tau_z plateau $plateau rms_pct $rms
}

# Value a fixed delay after the peak, in percent of the peak
#
# The baseline is the mean over the given interval before the event. Returns
# the signed percentage, the peak height, its time and the baseline.
proc model_blocks::after_peak {times values baseline_from baseline_to event_time delay} {
    numbers times $times
    numbers values $values
    set baseline [measure::mean $times $values $baseline_from $baseline_to]
    lassign [measure::peak $times $values $baseline $event_time [lindex $times end]] height tpeak
    set later [measure::at $times $values [expr {$tpeak + $delay}]]
    list [expr {100.0*($later - $baseline)/$height}] $height $tpeak $baseline
}

# Read a model record of time and output lines
proc model_blocks::read_record {path} {
    if {![file exists $path]} {
        error "model_blocks: no model record '$path'"
    }
    set handle [open $path r]
    set times {}
    set values {}
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line time value
        lappend times $time
        lappend values $value
    }
    close $handle
    numbers "record times" $times
    numbers "record values" $values
    list $times $values
}

# Write the parameter file
proc model_blocks::write_parameters {path parameters {title ""}} {
    variable names
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model_blocks: no value for parameter '$name'"
        }
        numbers $name [list [dict get $parameters $name]]
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "model_blocks: unknown parameter '$name'"
        }
    }
    set handle [open $path w]
    if {$title ne ""} {
        puts $handle "# $title"
    }
    foreach name $names {
        puts $handle [format "%s %.9g" $name [dict get $parameters $name]]
    }
    close $handle
}

# Read the parameter file as the model does
proc model_blocks::read_parameters {path} {
    variable names
    if {![file exists $path]} {
        error "model_blocks: no parameter file '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lassign $words name value
        if {[llength $words] != 2 || ![string is double -strict $value]} {
            error "model_blocks: $path line $number is not 'name value': '$line'"
        }
        if {$name ni $names} {
            error "model_blocks: $path line $number names an unknown parameter '$name'"
        }
        if {[dict exists $parameters $name]} {
            error "model_blocks: $path line $number repeats '$name'"
        }
        dict set parameters $name $value
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model_blocks: $path has no parameter '$name'"
        }
    }
    return $parameters
}

# Largest relative change between two parameter sets, in percent
# Returns the change and the parameter that shows it. Two zeros count as equal.
proc model_blocks::largest_change {old new} {
    variable names
    set worst 0.0
    set where ""
    foreach name $names {
        foreach which {old new} {
            if {![dict exists [set $which] $name]} {
                error "model_blocks: the $which parameters have no '$name'"
            }
        }
        set a [dict get $old $name]
        set b [dict get $new $name]
        set scale [expr {max(abs($a), abs($b))}]
        set change [expr {$scale == 0.0 ? 0.0 : 100.0*abs($b - $a)/$scale}]
        if {$where eq "" || $change > $worst} {
            set worst $change
            set where $name
        }
    }
    list $worst $where
}

# Compile the channel model, its testbench and the sequencer from rtl/ into an
# Icarus image; the clock gate is the kit's cell, from its functional models.
proc model_blocks::compile_channel {root image} {
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s channel_tb -o $image \
        [file join $root benches model detector.sv] [file join $root model laidecon_model.sv] \
        [file join $root benches model channel_tb.sv] \
        [file join $root rtl sequencer.sv] [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1
}
