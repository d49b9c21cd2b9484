# Bench measurements
package require Tcl 8.6
package provide measure 1.0

namespace eval measure {}

# Read a table that ngspice wrdata wrote
#
# wrdata writes x and y pairs for each vector, so column 2k+1 holds vector k.
# Returns a dict with time (the first column) and each named vector.
proc measure::read_wrdata {path names} {
    if {![file exists $path]} {
        error "measure: no data file '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set columns [expr {2*[llength $names]}]
    set x {}
    foreach name $names { set data($name) {} }
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: line with [llength $fields] fields, expected $columns: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: field that is not a number: '$field'"
            }
        }
        lappend x [lindex $fields 0]
        set index 1
        foreach name $names {
            lappend data($name) [lindex $fields $index]
            incr index 2
        }
        incr rows
    }
    if {$rows < 2} {
        error "measure: '$path' holds fewer than two rows"
    }
    set result [dict create x $x]
    foreach name $names { dict set result $name $data($name) }
    return $result
}

# Value of a sampled signal at a time, linearly interpolated
proc measure::at {times values t} {
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} {
        error "measure: at needs two equal lists of two samples or more"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the record"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}
}

# Mean of a signal over a time interval, from its samples
proc measure::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "measure: no samples between $from and $to"
    }
    expr {$sum/$count}
}

# Peak of a positive pulse above a baseline
#
# Returns the peak height over the baseline and its time.
proc measure::peak {times values baseline from to} {
    set best -1e300
    set when {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && $v - $baseline > $best} {
            set best [expr {$v - $baseline}]
            set when $t
        }
    }
    if {$when eq ""} {
        error "measure: no samples between $from and $to"
    }
    if {$best <= 0} {
        error "measure: the pulse never rises above its baseline"
    }
    list $best $when
}

# Largest excursion from the baseline in a window after the peak, in percent
#
# The baseline is the mean over the given interval before the event.
proc measure::residual {times values baseline_from baseline_to event_time window} {
    set baseline [mean $times $values $baseline_from $baseline_to]
    lassign [peak $times $values $baseline $event_time [lindex $times end]] height tpeak
    lassign $window from to
    if {$tpeak + $to > [lindex $times end]} {
        error "measure: the record ends before the window does"
    }
    set worst 0.0
    set seen 0
    foreach t $times v $values {
        if {$t >= $tpeak + $from && $t <= $tpeak + $to} {
            incr seen
            set excursion [expr {abs($v - $baseline)}]
            if {$excursion > $worst} { set worst $excursion }
        }
    }
    if {$seen == 0} {
        error "measure: no samples in the window"
    }
    list [expr {100.0*$worst/$height}] $height $tpeak $baseline
}

# Integral nonlinearity against the best-fit line, in percent of full scale
#
# Returns the largest deviation, the slope and the intercept.
proc measure::inl {inputs outputs full_scale} {
    if {[llength $inputs] < 3} {
        error "measure: inl needs three points or more, in equal lists"
    }
    if {$full_scale <= 0} {
        error "measure: inl needs a positive full scale"
    }
    lassign [measure::line_fit $inputs $outputs] slope intercept worst
    list [expr {100.0*$worst/$full_scale}] $slope $intercept
}

# Integral nonlinearity over a range of inputs, with full scale taken as the
# least-squares line's swing over that range
#
# Returns the largest deviation in percent of full scale, the slope and the
# full scale.
proc measure::inl_over_range {inputs outputs} {
    lassign [inl $inputs $outputs 1.0] unused slope
    set sorted [lsort -real $inputs]
    set full_scale [expr {abs($slope)*([lindex $sorted end] - [lindex $sorted 0])}]
    if {$full_scale == 0} {
        error "measure: the outputs do not change over the inputs"
    }
    list [lindex [inl $inputs $outputs $full_scale] 0] $slope $full_scale
}

# Straight line through points by least squares
#
# Returns the slope, the intercept and the largest deviation from the line.
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "measure: a line needs two points or more, in equal lists"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]
                || $x != $x || $y != $y} {
            error "measure: a line got a value that is not a number: '$x' '$y'"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set denominator [expr {$n*$sxx - $sx*$sx}]
    if {$denominator == 0} {
        error "measure: a line needs more than one input value"
    }
    set slope [expr {($n*$sxy - $sx*$sy)/$denominator}]
    set intercept [expr {($sy - $slope*$sx)/$n}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($slope*$x + $intercept)))}]
    }
    list $slope $intercept $worst
}

# The value farthest from a target, with its position
proc measure::farthest {values target} {
    if {[llength $values] == 0} {
        error "measure: farthest needs at least one value"
    }
    set best {}
    set index -1
    set position 0
    foreach v $values {
        if {![string is double -strict $v]} {
            error "measure: farthest got a value that is not a number: '$v'"
        }
        if {$best eq "" || abs($v - $target) > abs($best - $target)} {
            set best $v
            set index $position
        }
        incr position
    }
    list $best $index
}

# Phase margin from a loop-gain record
#
# Takes frequencies, magnitudes (linear) and phases (degrees) of the loop
# gain T, written so that T is positive at low frequency (phase near 0 below
# the first pole). Returns the margin and the unity-gain frequency.
#
# The margin depends on the phase at the crossing only modulo 360 degrees, so
# the record is never unwrapped: a resonance can step the phase by nearly 180
# degrees between two sweep points, and a running unwrap can then turn it the
# wrong way and add 360 degrees to every later point. The crossing phase is
# taken in (-360, 0] degrees, so a loop past -180 reads a negative margin.
proc measure::wrap_degrees {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} { set angle [expr {$angle - 360.0}] }
    if {$angle <= -180.0} { set angle [expr {$angle + 360.0}] }
    return $angle
}

proc measure::phase_margin {frequencies magnitudes phases} {
    set n [llength $frequencies]
    if {$n < 2 || $n != [llength $magnitudes] || $n != [llength $phases]} {
        error "measure: phase_margin needs equal lists of two points or more"
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain starts below one"
    }

    # Refuse a loop whose low-frequency phase says positive feedback
    set start [measure::wrap_degrees [lindex $phases 0]]
    if {abs($start) > 90.0} {
        error "measure: the loop phase starts at $start degrees, which is positive feedback"
    }

    # Interpolate the phase at the first fall through one
    for {set i 1} {$i < $n} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set share [expr {log($m0)/(log($m0) - log($m1))}]
            set crossing [expr {exp(log($f0) + $share*(log($f1) - log($f0)))}]
            set p0 [measure::wrap_degrees [lindex $phases [expr {$i - 1}]]]
            set step [measure::wrap_degrees [expr {[lindex $phases $i] - $p0}]]

            # Refuse a crossing that the sweep does not resolve
            if {abs($step) > 90.0} {
                error "measure: the phase steps by $step degrees across the crossing at $crossing Hz, too coarse a sweep to read the margin"
            }
            set phase [measure::wrap_degrees [expr {$p0 + $share*$step}]]
            if {$phase > 0.0} { set phase [expr {$phase - 360.0}] }
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "measure: the loop gain never falls through one"
}

# Root of the integral of a noise density squared over frequency
proc measure::integrate_rms {frequencies densities} {
    set n [llength $frequencies]
    if {$n < 2 || $n != [llength $densities]} {
        error "measure: integrate_rms needs equal lists of two points or more"
    }
    set sum 0.0
    for {set i 1} {$i < $n} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        if {$f1 <= $f0} {
            error "measure: frequencies must rise"
        }
        set d0 [lindex $densities [expr {$i - 1}]]
        set d1 [lindex $densities $i]
        set sum [expr {$sum + 0.5*($d0*$d0 + $d1*$d1)*($f1 - $f0)}]
    }
    expr {sqrt($sum)}
}

# Run a deck in ngspice and return its log
# With a folder, ngspice runs in it (for the .spiceinit there) and the deck
# and log paths are taken from it. A failed run, or a log that reports an
# error, a time step too small or an aborted simulation, stops the bench that
# called it.
proc measure::run_ngspice {bench deck log {folder ""}} {
    if {$folder ne ""} {
        set here [pwd]
        cd $folder
        set status [catch {run_ngspice $bench $deck $log} result options]
        cd $here
        if {$status} {
            return -options $options $result
        }
        return $result
    }
    if {![file exists $deck]} {
        error "$bench: no deck '$deck'"
    }
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "$bench: ngspice failed on [file tail $deck]: $message"
    }
    return [measure::ngspice_log $bench $deck $log]
}

# Print one figure as a signoff line
proc measure::figure {name value} {
    if {![string is double -strict $value]} {
        error "measure: figure $name is not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# First time a signal rises through a level
proc measure::first_rise {times values level} {
    set previous {}
    foreach t $times v $values {
        if {$previous ne "" && $previous <= $level && $v > $level} {
            return $t
        }
        set previous $v
    }
    error "measure: the signal never rises through $level"
}

# Largest difference between two signals over a time interval
proc measure::worst_difference {times first second from to} {
    if {$to > [lindex $times end]} {
        error "measure: the record ends before $to"
    }
    set worst 0.0
    set seen 0
    foreach t $times a $first b $second {
        if {$t >= $from && $t <= $to} {
            incr seen
            if {abs($a - $b) > $worst} { set worst [expr {abs($a - $b)}] }
        }
    }
    if {$seen == 0} {
        error "measure: no samples between $from and $to"
    }
    return $worst
}

# Complex arithmetic on {real imaginary} pairs
proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0} {
        error "measure: division by a complex zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

# Loop gain from a voltage and a current injection at one break
#
# The break is a series source from the driving side (node a) to the loaded
# side (node b), with V(b) - V(a) = 1 in the first run, and a unit current
# into node a in the second run, where source_current is the source's branch
# current (from b through the source into a). Middlebrook's double injection
# then gives T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -V(a)/V(b) and Ti the
# ratio of the currents into the driving and the loaded side.
proc measure::double_injection {voltage_a voltage_b source_current} {
    set tv [measure::complex_divide $voltage_a $voltage_b]
    set tv [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]]
    lassign $source_current ir ii
    set into_driver [list [expr {1.0 + $ir}] $ii]
    set into_load [list [expr {-$ir}] [expr {-$ii}]]
    set ti [measure::complex_divide $into_driver $into_load]
    set product [measure::complex_multiply $tv $ti]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    measure::complex_divide $numerator $denominator
}

# Largest sample of a signal over a time interval
proc measure::largest {times values from to} {
    set best {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && ($best eq "" || $v > $best)} { set best $v }
    }
    if {$best eq ""} {
        error "measure: no samples between $from and $to"
    }
    return $best
}

# Time constant of an exponential decay toward a baseline
proc measure::decay_time {times values baseline from to} {
    set first [expr {[measure::at $times $values $from] - $baseline}]
    set second [expr {[measure::at $times $values $to] - $baseline}]
    if {$first == 0 || $second == 0 || ($first > 0) != ($second > 0) || abs($second) >= abs($first)} {
        error "measure: no decay between $from and $to"
    }
    expr {($to - $from)/log($first/$second)}
}

# Drift of a signal over the span before an event, in percent of full scale
#
# Each end is the mean over a tenth of the span, so a single glitch at one
# instant does not set the figure. A rise is positive.
proc measure::drift {times values event_time span full_scale} {
    if {$span <= 0 || $full_scale <= 0} {
        error "measure: drift needs a positive span and full scale"
    }
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: drift needs two equal lists of two samples or more"
    }
    set start [expr {$event_time - $span}]
    if {$start < [lindex $times 0] || $event_time > [lindex $times end]} {
        error "measure: the record does not cover the span before $event_time"
    }
    set edge [expr {$span/10.0}]
    set first [measure::mean $times $values $start [expr {$start + $edge}]]
    set last [measure::mean $times $values [expr {$event_time - $edge}] $event_time]
    expr {100.0*($last - $first)/$full_scale}
}

# Largest excursion of a signal from its own settled value over a window,
# in percent of full scale
#
# The settled value is the mean over the last tenth of the span before the
# window's end, and the movement is the drift over that span. A signal that
# still moves by more than the limit there has no settled value, and fails.
# Returns the excursion and the movement, both in percent of full scale.
proc measure::settled_excursion {times values from to span full_scale limit} {
    set movement [drift $times $values $to $span $full_scale]
    if {abs($movement) > $limit} {
        error "measure: the signal still moves by [format %.3g $movement]% of full scale over the [format %.3g [expr {$span*1e6}]] us before [format %.4g [expr {$to*1e6}]] us, more than $limit%"
    }
    set settled [mean $times $values [expr {$to - $span/10.0}] $to]
    set worst [worst_difference $times $values [lrepeat [llength $times] $settled] $from $to]
    list [expr {100.0*$worst/$full_scale}] $movement
}

# The peaking-time code that a trim_nominal subcircuit holds
# Bit k is set when xbitk drives its tp_trimk at {vdd}, and clear at 0.
proc measure::nominal_code {path} {
    if {![file exists $path]} {
        error "measure: no control file '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\.subckt trim_nominal [^\n]*\n(.*?)\.ends} $text -> body]} {
        error "measure: '$path' holds no trim_nominal subcircuit"
    }
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {![regexp -line "^xbit$bit tp_trim$bit vdd vss control_level level=(\\S+)\$" $body -> level]} {
            error "measure: trim_nominal in '$path' has no line for bit $bit"
        }
        switch -- $level {
            0 {}
            \{vdd\} { set code [expr {$code | (1 << $bit)}] }
            default { error "measure: trim_nominal bit $bit is driven at '$level'" }
        }
    }
    return $code
}

# Held errors of second charges against a reference's step, in percent
# The reference took the second charge alone, so its step is its held value
# less its baseline before the charge.
proc measure::pileup_errors {base reference held} {
    foreach value [list $base $reference {*}$held] {
        if {![string is double -strict $value]} {
            error "measure: pile-up value '$value' is not a number"
        }
    }
    set step [expr {$reference - $base}]
    if {$step == 0 || [llength $held] == 0} {
        error "measure: pile-up needs a reference step and held values"
    }
    lmap value $held { expr {100.0*($value - $reference)/$step} }
}

# Smallest spacing from which every larger one keeps the error within a limit
# Returns "" when even the largest spacing misses the limit.
proc measure::min_spacing {spacings errors limit} {
    if {[llength $spacings] == 0 || [llength $spacings] != [llength $errors]} {
        error "measure: min_spacing needs equal lists of spacings and errors"
    }
    set pairs [lsort -real -index 0 [lmap s $spacings e $errors { list $s $e }]]
    set found ""
    foreach pair [lreverse $pairs] {
        lassign $pair spacing error
        if {abs($error) > $limit} {
            break
        }
        set found $spacing
    }
    return $found
}

# Value of largest magnitude, with its sign
proc measure::worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "measure: no values to compare"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# Code whose figure lies nearest a target, for a figure that rises with the code
#
# The command is called with a code from 0 to count - 1 and returns the
# figure. A bisection finds the first code at or above the target, and the
# code below it is compared. Returns the code and a dict of every figure run.
proc measure::nearest_code {command target count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "measure: code count '$count' is not a positive integer"
    }
    set figures [dict create]

    # Bisect for the first code at or above the target
    set low 0
    set high $count
    while {$low < $high} {
        set middle [expr {($low + $high)/2}]
        if {[measure::code_figure $command figures $middle] >= $target} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }

    # Compare it with the code below
    set best {}
    foreach code [list [expr {$low - 1}] $low] {
        if {$code < 0 || $code >= $count} { continue }
        set distance [expr {abs([measure::code_figure $command figures $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    list $best $figures
}

# Figure of one code, run once and kept in the caller's dict
proc measure::code_figure {command name code} {
    upvar 1 $name figures
    if {![dict exists $figures $code]} {
        set figure [{*}$command $code]
        if {![string is double -strict $figure]} {
            error "measure: code $code gave '$figure', not a number"
        }
        dict set figures $code $figure
    }
    dict get $figures $code
}

# Run two decks or more at once and return their logs, checked as run_ngspice does
proc measure::run_ngspice_together {bench decks logs} {
    if {[llength $decks] != [llength $logs] || [llength $decks] == 0} {
        error "$bench: give one log for each deck"
    }
    set channels {}
    foreach deck $decks log $logs {
        if {![file exists $deck]} {
            foreach channel $channels { catch {close $channel} }
            error "$bench: no deck '$deck'"
        }
        lappend channels [open |[list ngspice -b $deck >& $log] w]
    }
    set failures {}
    foreach channel $channels deck $decks {
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on [file tail $deck]: $message"
        }
    }
    if {[llength $failures] > 0} {
        error "$bench: [join $failures {; }]"
    }
    set texts {}
    foreach deck $decks log $logs {
        lappend texts [measure::ngspice_log $bench $deck $log]
    }
    return $texts
}


# Run decks two at a time, each checked as run_ngspice_together checks it
#
# Each run is a list that starts with its deck and its log.
proc measure::run_pairs {bench runs} {
    while {[llength $runs] > 0} {
        set batch [lrange $runs 0 1]
        set runs [lrange $runs 2 end]
        puts "$bench: running [join [lmap run $batch {file rootname [file tail [lindex $run 0]]}] { and }]"
        run_ngspice_together $bench [lmap run $batch {lindex $run 0}] [lmap run $batch {lindex $run 1}]
    }
}

# Write a deck from its template, with every @KEY@ of the map replaced
proc measure::write_deck {bench template deck map} {
    if {![file exists $template]} {
        error "$bench: no template '$template'"
    }
    set handle [open $template r]
    set text [string map $map [read $handle]]
    close $handle
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "$bench: [file tail $template] keeps the placeholder $missing"
    }
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# First time a signal rises through a level at or after a given time
proc measure::rise_after {times values level from} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $from && $previous ne "" && $previous <= $level && $v > $level} {
            return $t
        }
        set previous $v
    }
    error "measure: the signal never rises through $level after $from"
}

# Held step of an event: the mean over a window after the event less the
# mean over the 0.5 us before it, the last 10 ns left out
proc measure::held_step {times values event_time from to} {
    if {$from >= $to} {
        error "measure: the held window $from to $to is empty"
    }
    set before_from [expr {$event_time - 0.5e-6}]
    set held_to [expr {$event_time + $to}]
    if {$before_from < [lindex $times 0] || $held_to > [lindex $times end]} {
        error "measure: the record does not cover $before_from to $held_to"
    }
    expr {[mean $times $values [expr {$event_time + $from}] $held_to]
        - [mean $times $values $before_from [expr {$event_time - 0.01e-6}]]}
}

# Held step of an event against a reference channel's
#
# Each step is held_step from 0.5 to 1 us after the event. Returns the step,
# the reference's step and the error in percent of the reference's step.
proc measure::held_error {times out reference event_time} {
    set step [held_step $times $out $event_time 0.5e-6 1.0e-6]
    set reference_step [held_step $times $reference $event_time 0.5e-6 1.0e-6]
    if {$reference_step <= 0} {
        error "measure: the reference holds no positive step"
    }
    list $step $reference_step [expr {100.0*($step - $reference_step)/$reference_step}]
}

# Largest difference from a reference over a window, in percent of the
# reference's peak over its value at the window's start
#
# Returns the peak and the percentage.
proc measure::tracking_error {times out reference from to} {
    set start [at $times $reference $from]
    set full_scale [lindex [peak $times $reference $start $from $to] 0]
    set worst [worst_difference $times $out $reference $from $to]
    list $full_scale [expr {100.0*$worst/$full_scale}]
}

# Line with which ngspice starts a transient operating point
#
# Once gmin and source stepping both fail, ngspice takes the end of a short
# transient as the operating point, which need not be a DC solution.
namespace eval measure {
    variable transient_op {^.*Transient op started.*$}
}

# Read an ngspice log, and fail on an error, a step too small, an abort, any
# further pattern a bench names, or a transient operating point
proc measure::ngspice_log {bench deck log {patterns {}}} {
    variable transient_op
    if {![file exists $log]} {
        error "$bench: no ngspice log '$log'"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern [concat {{^Error.*$} {^.*Timestep too small.*$} {^.*simulation\(s\) aborted.*$}} $patterns] {
        if {[regexp -line -nocase $pattern $text line]} {
            error "$bench: ngspice reported on [file tail $deck]: $line"
        }
    }
    if {[regexp -line $transient_op $text line]} {
        error "$bench: ngspice fell back to a transient operating point on [file tail $deck]: [string trim $line]"
    }
    return $text
}

# Fail a deck bench whose transient did not start from a DC operating point
#
# The log is the one signoff keeps beside the deck's data (run.log).
proc measure::settled_start {bench log} {
    set text [measure::ngspice_log $bench $log $log]
    if {![regexp -line {^Initial Transient Solution} $text]} {
        error "$bench: '$log' holds no initial transient solution"
    }
}

