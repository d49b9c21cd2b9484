# Ion-tail deconvolution fit
#
# The filter is out/in = 1/(K0 + K1/(1+sT1) + K2/(1+sT2)) with K0+K1+K2 = 1.
# The fit minimises the worst baseline excursion, from 1 to 10 us after the
# peak and in percent of the peak, of detector -> filter -> CR-RC2 shaper,
# over a list of R C scales. T1, T2 and the shaper's tau move together with
# the scale because all three are set by res_high_po times MIM.

package require Tcl 8.6
package provide fit_tail 1.0

namespace eval fit_tail {
    variable defaults {
        -t0 2e-9 -cut 50e-6 -tau 100e-9 -window {1e-6 10e-6}
        -scales {0.75 0.88 1.0 1.13 1.3} -start {0.38 0.32 0.27e-6 3.0e-6}
        -iterations 400 -k0min 0.0 -noise_weight 0.02 -charge {} -objective worst
    }
}

# Check one option value
proc fit_tail::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "fit_tail: $name must be a positive number, got '$value'"
    }
    return $value
}

# Parse and check options
proc fit_tail::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        error "fit_tail: options come in pairs, got '$arguments'"
    }
    set opts [dict merge $defaults {}]
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "fit_tail: unknown option '$key'"
        }
        dict set opts $key $value
    }
    foreach key {-t0 -cut -tau -iterations} {
        positive $key [dict get $opts $key]
    }
    foreach key {-k0min -noise_weight} {
        if {![string is double -strict [dict get $opts $key]] || [dict get $opts $key] < 0} {
            error "fit_tail: $key must be a number of 0 or more"
        }
    }
    set window [dict get $opts -window]
    if {[llength $window] != 2} {
        error "fit_tail: -window takes two times, got '$window'"
    }
    foreach value $window { positive -window $value }
    if {[lindex $window 0] >= [lindex $window 1]} {
        error "fit_tail: -window must rise, got '$window'"
    }
    if {[llength [dict get $opts -scales]] == 0} {
        error "fit_tail: -scales is empty"
    }
    foreach value [dict get $opts -scales] { positive -scales $value }
    set start [dict get $opts -start]
    if {[llength $start] != 4} {
        error "fit_tail: -start takes K0 K1 T1 T2, got '$start'"
    }
    foreach value $start { positive -start $value }
    return $opts
}

# Detector charge of the hyperbola, normalised to the charge within the cut
proc fit_tail::hyperbola_charge {t0 cut t} {
    if {$t > $cut} { set t $cut }
    expr {log(1.0 + $t/$t0) / log(1.0 + $cut/$t0)}
}

# Detector charge whose inverse is exactly the filter (for tests)
proc fit_tail::exponential_charge {terms t} {
    lassign $terms k0 k1 t1 k2 t2
    expr {$k0 + $k1*(1.0 - exp(-$t/$t1)) + $k2*(1.0 - exp(-$t/$t2))}
}

# Multiply two square matrices (lists of rows)
proc fit_tail::matmul {a b} {
    set n [llength $a]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set rowA [lindex $a $i]
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $n} {incr k} {
                set sum [expr {$sum + [lindex $rowA $k]*[lindex $b $k $j]}]
            }
            lappend row $sum
        }
        lappend result $row
    }
    return $result
}

# Matrix exponential by scaling, Taylor series and squaring
proc fit_tail::expm {m} {
    set n [llength $m]
    set norm 0.0
    foreach row $m {
        set sum 0.0
        foreach value $row { set sum [expr {$sum + abs($value)}] }
        if {$sum > $norm} { set norm $sum }
    }
    set squarings 0
    while {$norm > 0.25} {
        set norm [expr {$norm/2.0}]
        incr squarings
    }
    set factor [expr {1.0/(2.0**$squarings)}]
    set scaled {}
    foreach row $m {
        set r {}
        foreach value $row { lappend r [expr {$value*$factor}] }
        lappend scaled $r
    }
    set identity {}
    for {set i 0} {$i < $n} {incr i} {
        set r [lrepeat $n 0.0]
        lset r $i 1.0
        lappend identity $r
    }
    set result $identity
    set term $identity
    for {set k 1} {$k <= 12} {incr k} {
        set term [matmul $term $scaled]
        set next {}
        foreach row $term {
            set r {}
            foreach value $row { lappend r [expr {$value/$k}] }
            lappend next $r
        }
        set term $next
        set sum {}
        foreach rowR $result rowT $term {
            set r {}
            foreach x $rowR y $rowT { lappend r [expr {$x + $y}] }
            lappend sum $r
        }
        set result $sum
    }
    for {set i 0} {$i < $squarings} {incr i} {
        set result [matmul $result $result]
    }
    return $result
}

# Build the discrete step of the chain for one time step
#
# State: lowpass outputs x1 x2, CR state a, RC states b c. The input q is
# linear over the step, so the augmented exponential is exact.
proc fit_tail::step_matrices {k0 k1 t1 k2 t2 tau h} {
    set y [list [expr {-$k1/$k0}] [expr {-$k2/$k0}] 0.0 0.0 0.0]
    set yq [expr {1.0/$k0}]
    set rows {}
    set r {}
    foreach v $y { lappend r [expr {$v/$t1}] }
    lset r 0 [expr {[lindex $r 0] - 1.0/$t1}]
    lappend rows [concat $r [expr {$yq/$t1}] 0.0]
    set r {}
    foreach v $y { lappend r [expr {$v/$t2}] }
    lset r 1 [expr {[lindex $r 1] - 1.0/$t2}]
    lappend rows [concat $r [expr {$yq/$t2}] 0.0]
    set r {}
    foreach v $y { lappend r [expr {$v/$tau}] }
    lset r 2 [expr {[lindex $r 2] - 1.0/$tau}]
    lappend rows [concat $r [expr {$yq/$tau}] 0.0]
    set r {}
    foreach v $y { lappend r [expr {$v/$tau}] }
    lset r 2 [expr {[lindex $r 2] - 1.0/$tau}]
    lset r 3 [expr {[lindex $r 3] - 1.0/$tau}]
    lappend rows [concat $r [expr {$yq/$tau}] 0.0]
    lappend rows [list 0.0 0.0 0.0 [expr {1.0/$tau}] [expr {-1.0/$tau}] 0.0 0.0]
    lappend rows [list 0.0 0.0 0.0 0.0 0.0 0.0 [expr {1.0/$h}]]
    lappend rows [lrepeat 7 0.0]
    set scaled {}
    foreach row $rows {
        set s {}
        foreach v $row { lappend s [expr {$v*$h}] }
        lappend scaled $s
    }
    return [expm $scaled]
}

# Simulate the shaper output on a zoned time grid
#
# Returns a flat list of time and output pairs.
proc fit_tail::response {terms tau charge tend {t0 2e-9}} {
    lassign $terms k0 k1 t1 k2 t2
    set zones [list [list [expr {$t0/8.0}] [expr {10.0*$t0}]] \
                   [list [expr {$tau/50.0}] [expr {15.0*$tau}]] \
                   [list [expr {$tau/10.0}] $tend]]
    set x1 0.0; set x2 0.0; set a 0.0; set b 0.0; set c 0.0
    set t 0.0
    set q [{*}$charge 0.0]
    set out [list 0.0 0.0]
    foreach zone $zones {
        lassign $zone h tstop
        if {$tstop <= $t} { continue }
        set e [step_matrices $k0 $k1 $t1 $k2 $t2 $tau $h]
        foreach i {0 1 2 3 4} {
            foreach j {0 1 2 3 4 5 6} { set m($i,$j) [lindex $e $i $j] }
        }
        set steps [expr {int(ceil(($tstop - $t)/$h - 1e-9))}]
        for {set n 0} {$n < $steps} {incr n} {
            set tn [expr {$t + $h}]
            set qn [{*}$charge $tn]
            set dq [expr {$qn - $q}]
            set n1 [expr {$m(0,0)*$x1 + $m(0,1)*$x2 + $m(0,5)*$q + $m(0,6)*$dq}]
            set n2 [expr {$m(1,0)*$x1 + $m(1,1)*$x2 + $m(1,5)*$q + $m(1,6)*$dq}]
            set n3 [expr {$m(2,0)*$x1 + $m(2,1)*$x2 + $m(2,2)*$a + $m(2,5)*$q + $m(2,6)*$dq}]
            set n4 [expr {$m(3,0)*$x1 + $m(3,1)*$x2 + $m(3,2)*$a + $m(3,3)*$b + $m(3,5)*$q + $m(3,6)*$dq}]
            set n5 [expr {$m(4,0)*$x1 + $m(4,1)*$x2 + $m(4,2)*$a + $m(4,3)*$b + $m(4,4)*$c + $m(4,5)*$q + $m(4,6)*$dq}]
            set x1 $n1; set x2 $n2; set a $n3; set b $n4; set c $n5
            set t $tn
            set q $qn
            lappend out $t $c
        }
    }
    return $out
}

# Samples in the window after the peak, in percent of the peak
proc fit_tail::window_samples {samples window} {
    if {[llength $samples] < 4 || [llength $samples] % 2} {
        error "fit_tail: excursion needs time and value pairs"
    }
    set peak -1e300
    set tpeak 0.0
    foreach {t v} $samples {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "fit_tail: excursion got a value that is not a number: '$t $v'"
        }
        if {$v > $peak} { set peak $v; set tpeak $t }
    }
    if {$peak <= 0} {
        error "fit_tail: excursion found no positive peak"
    }
    lassign $window from to
    set inside {}
    foreach {t v} $samples {
        if {$t >= $tpeak + $from && $t <= $tpeak + $to} {
            lappend inside [expr {100.0*$v/$peak}]
        }
    }
    if {[llength $inside] == 0} {
        error "fit_tail: excursion window has no samples"
    }
    return $inside
}

# Worst excursion in the window after the peak, in percent of the peak
proc fit_tail::excursion {samples window} {
    set worst 0.0
    foreach v [window_samples $samples $window] {
        if {abs($v) > $worst} { set worst [expr {abs($v)}] }
    }
    return $worst
}

# Residual samples over the scales, in percent of the peak
proc fit_tail::residuals {terms opts} {
    set charge [dict get $opts -charge]
    set tau [dict get $opts -tau]
    set t0 [dict get $opts -t0]
    set window [dict get $opts -window]
    lassign $terms k0 k1 t1 k2 t2
    set all {}
    foreach scale [dict get $opts -scales] {
        set scaled [list $k0 $k1 [expr {$t1*$scale}] $k2 [expr {$t2*$scale}]]
        set tend [expr {[lindex $window 1] + 6.0*$tau*$scale}]
        set samples [response $scaled [expr {$tau*$scale}] $charge $tend $t0]
        lappend all [window_samples $samples $window]
    }
    return $all
}

# Worst residual over the scales, in percent of the peak
proc fit_tail::residual {terms opts} {
    set worst 0.0
    foreach inside [residuals $terms $opts] {
        foreach v $inside {
            if {abs($v) > $worst} { set worst [expr {abs($v)}] }
        }
    }
    return $worst
}

# Smooth stand-in for the worst residual: the 8-norm over every sample
proc fit_tail::smooth_residual {terms opts} {
    set sum 0.0
    set count 0
    foreach inside [residuals $terms $opts] {
        foreach v $inside {
            set sum [expr {$sum + $v**8}]
            incr count
        }
    }
    expr {($sum/$count)**0.125}
}

# Map free coordinates to filter terms
#
# Coordinates: K0, K1 (K2 = 1 - K0 - K1), log T1, log T2.
proc fit_tail::terms_of {point} {
    lassign $point k0 k1 lt1 lt2
    list $k0 $k1 [expr {exp($lt1)}] [expr {1.0 - $k0 - $k1}] [expr {exp($lt2)}]
}

# Objective with bounds as a penalty
#
# The search runs on the 8-norm, which is smooth, and ends on the worst value.
# The noise term adds noise_weight/K0, because the filter's white-noise gain
# grows as 1/K0 and a small K0 buys little residual.
proc fit_tail::cost {point opts} {
    set terms [terms_of $point]
    lassign $terms k0 k1 t1 k2 t2
    set floor [expr {max(0.02, [dict get $opts -k0min])}]
    if {$k0 < $floor || $k1 < 0.0 || $k2 < 0.0 || $t1 >= $t2 || $t1 < 1e-9} {
        return 1e6
    }
    set noise [expr {[dict get $opts -noise_weight]/$k0}]
    if {[dict get $opts -objective] eq "smooth"} {
        return [expr {[smooth_residual $terms $opts] + $noise}]
    }
    expr {[residual $terms $opts] + $noise}
}

# Nelder-Mead search of a command's minimum, bounded by count
#
# The command is called with a point appended, and returns its cost.
proc fit_tail::nelder_mead {command start steps iterations} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set p $start
        lset p $i [expr {[lindex $p $i] + [lindex $steps $i]}]
        lappend points $p
    }
    set values {}
    foreach p $points { lappend values [{*}$command $p] }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set sorted_points {}
        set sorted_values {}
        foreach i $order {
            lappend sorted_points [lindex $points $i]
            lappend sorted_values [lindex $values $i]
        }
        set points $sorted_points
        set values $sorted_values
        set centroid [lrepeat $n 0.0]
        foreach p [lrange $points 0 end-1] {
            set next {}
            foreach c $centroid x $p { lappend next [expr {$c + $x/$n}] }
            set centroid $next
        }
        set worst [lindex $points end]
        set reflected {}
        foreach c $centroid w $worst { lappend reflected [expr {2.0*$c - $w}] }
        set fr [{*}$command $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded {}
            foreach c $centroid w $worst { lappend expanded [expr {3.0*$c - 2.0*$w}] }
            set fe [{*}$command $expanded]
            if {$fe < $fr} {
                lset points end $expanded; lset values end $fe
            } else {
                lset points end $reflected; lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset points end $reflected; lset values end $fr
        } else {
            set contracted {}
            foreach c $centroid w $worst { lappend contracted [expr {0.5*($c + $w)}] }
            set fc [{*}$command $contracted]
            if {$fc < [lindex $values end]} {
                lset points end $contracted; lset values end $fc
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set shrunk {}
                    foreach b $best x [lindex $points $i] { lappend shrunk [expr {0.5*($b + $x)}] }
                    lset points $i $shrunk
                    lset values $i [{*}$command $shrunk]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
}

# Search the filter terms' cost
proc fit_tail::simplex {start steps opts} {
    nelder_mead [list ::fit_tail::cost_at $opts] $start $steps [dict get $opts -iterations]
}

proc fit_tail::cost_at {opts point} {
    cost $point $opts
}

# Fit the filter terms
#
# Returns a dict with K0 K1 T1 K2 T2 (seconds) and residual_pct.
proc fit_tail::fit {args} {
    set opts [options $args]
    if {[dict get $opts -charge] eq ""} {
        dict set opts -charge [list fit_tail::hyperbola_charge [dict get $opts -t0] [dict get $opts -cut]]
    }
    lassign [dict get $opts -start] k0 k1 t1 t2
    if {$k0 + $k1 >= 1.0} {
        error "fit_tail: -start needs K0 + K1 below 1"
    }
    if {$k0 < [dict get $opts -k0min]} { set k0 [dict get $opts -k0min] }
    set start [list $k0 $k1 [expr {log($t1)}] [expr {log($t2)}]]
    dict set opts -objective smooth
    lassign [simplex $start {0.05 0.05 0.3 0.3} $opts] best value
    dict set opts -objective worst
    lassign [simplex $best {0.01 0.01 0.05 0.05} $opts] best value
    set terms [terms_of $best]
    lassign $terms k0 k1 t1 k2 t2
    dict create K0 $k0 K1 $k1 T1 $t1 K2 $k2 T2 $t2 residual_pct [residual $terms $opts]
}

# Step response of the filter for given terms, per unit input and unit gain
#
# With K0 + K1 + K2 = 1 the response is 1 + a1 exp(-t/ta) + a2 exp(-t/tb),
# where ta and tb are the roots of K0 T1 T2 s^2 + (K0 (T1 + T2) + K1 T2 +
# K2 T1) s + 1.
proc fit_tail::step_terms {terms} {
    lassign $terms k0 k1 t1 k2 t2
    set a [expr {$k0*$t1*$t2}]
    set b [expr {$k0*($t1 + $t2) + $k1*$t2 + $k2*$t1}]
    set discriminant [expr {$b*$b - 4.0*$a}]
    if {$discriminant <= 0} {
        error "fit_tail: the terms give no two real poles"
    }
    set ta [expr {($b - sqrt($discriminant))/2.0}]
    set tb [expr {($b + sqrt($discriminant))/2.0}]
    set a1 [expr {-(1.0 - $t1/$ta)*(1.0 - $t2/$ta)/(1.0 - $tb/$ta)}]
    set a2 [expr {-(1.0 - $t1/$tb)*(1.0 - $t2/$tb)/(1.0 - $ta/$tb)}]
    list $a1 $ta $a2 $tb
}

# Terms of the filter from its two-exponential step response
#
# The inverse of step_terms: K0 is the jump over the settled value, T1 and T2
# are the zeros of the response, and the first-order term of the poles
# splits K1 from K2.
proc fit_tail::terms_of_step {a1 ta a2 tb} {
    set k0 [expr {1.0/(1.0 + $a1 + $a2)}]
    set product [expr {$ta*$tb/$k0}]
    set sum [expr {$ta + $tb + $a1*$ta + $a2*$tb}]
    set discriminant [expr {$sum*$sum - 4.0*$product}]
    if {$k0 <= 0 || $product <= 0 || $discriminant < 0} {
        error "fit_tail: the step response maps to no filter of two real terms"
    }
    set t1 [expr {($sum - sqrt($discriminant))/2.0}]
    set t2 [expr {($sum + sqrt($discriminant))/2.0}]
    if {$t2 - $t1 < 1e-6*$t2} {
        error "fit_tail: the step response gives two equal time constants"
    }
    set k1 [expr {($ta + $tb - $k0*($t1 + $t2) - (1.0 - $k0)*$t1)/($t2 - $t1)}]
    list $k0 $k1 $t1 [expr {1.0 - $k0 - $k1}] $t2
}

# Least-squares weights of 1, exp(-t/ta) and exp(-t/tb), with the squared error
proc fit_tail::step_weights {times values ta tb} {
    foreach name {s00 s01 s02 s11 s12 s22 r0 r1 r2} { set $name 0.0 }
    foreach t $times v $values {
        set e1 [expr {exp(-$t/$ta)}]
        set e2 [expr {exp(-$t/$tb)}]
        set s00 [expr {$s00 + 1.0}]
        set s01 [expr {$s01 + $e1}]
        set s02 [expr {$s02 + $e2}]
        set s11 [expr {$s11 + $e1*$e1}]
        set s12 [expr {$s12 + $e1*$e2}]
        set s22 [expr {$s22 + $e2*$e2}]
        set r0 [expr {$r0 + $v}]
        set r1 [expr {$r1 + $e1*$v}]
        set r2 [expr {$r2 + $e2*$v}]
    }

    # Solve the 3 by 3 normal equations by Cramer's rule
    set det [expr {$s00*($s11*$s22 - $s12*$s12) - $s01*($s01*$s22 - $s12*$s02) + $s02*($s01*$s12 - $s11*$s02)}]
    if {abs($det) < 1e-300} {
        return [list 0.0 0.0 0.0 1e300]
    }
    set c0 [expr {($r0*($s11*$s22 - $s12*$s12) - $s01*($r1*$s22 - $s12*$r2) + $s02*($r1*$s12 - $s11*$r2))/$det}]
    set c1 [expr {($s00*($r1*$s22 - $s12*$r2) - $r0*($s01*$s22 - $s12*$s02) + $s02*($s01*$r2 - $r1*$s02))/$det}]
    set c2 [expr {($s00*($s11*$r2 - $r1*$s12) - $s01*($s01*$r2 - $r1*$s02) + $r0*($s01*$s12 - $s11*$s02))/$det}]
    set error 0.0
    foreach t $times v $values {
        set e [expr {$v - $c0 - $c1*exp(-$t/$ta) - $c2*exp(-$t/$tb)}]
        set error [expr {$error + $e*$e}]
    }
    list $c0 $c1 $c2 $error
}

# Fit K0, K1, T1, K2, T2 to a measured step response of the filter
#
# times and values are the filter's output, baseline its level before the
# step, t_step the input step's time and input_step its size. Samples from
# -from to -to after the step are fitted, so that the summing amplifier's
# own settling is left out. Returns a dict of K0 K1 T1 K2 T2, gain (the
# settled output over the input step) and rms_pct (in percent of the jump).
proc fit_tail::fit_step {times values baseline t_step input_step args} {
    set opts [dict create -from 100e-9 -to 40e-6 -start {0.4e-6 5e-6}]
    foreach {key value} $args {
        if {![dict exists $opts $key]} {
            error "fit_tail: unknown option '$key'"
        }
        dict set opts $key $value
    }
    if {[llength $args] % 2} {
        error "fit_tail: options come in pairs, got '$args'"
    }
    if {![string is double -strict $input_step] || $input_step == 0} {
        error "fit_tail: the input step must be a nonzero number, got '$input_step'"
    }
    if {[llength $times] != [llength $values]} {
        error "fit_tail: times and values differ in length"
    }
    set shifted {}
    set normalised {}
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "fit_tail: step response holds a value that is not a number: '$t $v'"
        }
        set after [expr {$t - $t_step}]
        if {$after >= [dict get $opts -from] && $after <= [dict get $opts -to]} {
            lappend shifted $after
            lappend normalised [expr {($v - $baseline)/$input_step}]
        }
    }
    if {[llength $shifted] < 20} {
        error "fit_tail: fewer than 20 samples in the step response's window"
    }
    lassign [thin_log $shifted $normalised 400] shifted normalised

    # Search the two poles on a log grid, then refine by golden sections on each in turn
    set best {}
    foreach x [lseq_log 50e-9 50e-6 25] {
        foreach y [lseq_log 50e-9 50e-6 25] {
            if {$y <= $x * 1.05} { continue }
            set e [lindex [step_weights $shifted $normalised $x $y] 3]
            if {$best eq "" || $e < $best_error} {
                set best [list $x $y]
                set best_error $e
            }
        }
    }
    lassign $best ta tb
    for {set round 0} {$round < 6} {incr round} {
        set ta [golden_pole $shifted $normalised $ta $tb 0]
        set tb [golden_pole $shifted $normalised $ta $tb 1]
    }
    if {$ta > $tb} { lassign [list $tb $ta] ta tb }
    lassign [step_weights $shifted $normalised $ta $tb] c0 c1 c2 error
    if {$c0 == 0} {
        error "fit_tail: the step response settles at its baseline"
    }
    lassign [terms_of_step [expr {$c1/$c0}] $ta [expr {$c2/$c0}] $tb] k0 k1 t1 k2 t2
    set jump [expr {abs($c0 + $c1 + $c2)}]
    set rms [expr {100.0*sqrt($error/[llength $shifted])/$jump}]
    dict create K0 $k0 K1 $k1 T1 $t1 K2 $k2 T2 $t2 gain $c0 rms_pct $rms
}

# Times spaced evenly in log from low to high
proc fit_tail::lseq_log {low high count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low*($high/$low)**(double($i)/($count - 1))}]
    }
    return $result
}

# Keep about count samples, spaced evenly in log time
proc fit_tail::thin_log {times values count} {
    if {[llength $times] <= $count} {
        return [list $times $values]
    }
    set grid [lseq_log [lindex $times 0] [lindex $times end] $count]
    set kept_times {}
    set kept_values {}
    set index 0
    foreach t $times v $values {
        if {$index < $count && $t >= [lindex $grid $index]} {
            lappend kept_times $t
            lappend kept_values $v
            while {$index < $count && [lindex $grid $index] <= $t} { incr index }
        }
    }
    list $kept_times $kept_values
}

# Golden-section search for the least of {*}command x between low and high
proc fit_tail::golden {command low high iterations} {
    set a $low
    set b $high
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set i 0} {$i < $iterations} {incr i} {
        set c [expr {$b - $ratio*($b - $a)}]
        set d [expr {$a + $ratio*($b - $a)}]
        if {[{*}$command $c] < [{*}$command $d]} { set b $d } else { set a $c }
    }
    expr {($a + $b)/2.0}
}

# Fit error of the two-pole step weights with one pole at exp(x)
proc fit_tail::pole_error {times values ta tb which x} {
    if {$which} {
        lindex [step_weights $times $values $ta [expr {exp($x)}]] 3
    } else {
        lindex [step_weights $times $values [expr {exp($x)}] $tb] 3
    }
}

# Golden-section search of one pole in log, within a factor of 1.5 either side
proc fit_tail::golden_pole {times values ta tb which} {
    set centre [expr {log($which ? $tb : $ta)}]
    expr {exp([golden [list fit_tail::pole_error $times $values $ta $tb $which] \
        [expr {$centre - log(1.5)}] [expr {$centre + log(1.5)}] 40])}
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit_tail::fit {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    dict for {key value} $result {
        puts [format "%s = %.6g" $key $value]
    }
}
