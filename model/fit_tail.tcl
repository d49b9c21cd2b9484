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

# Nelder-Mead search, bounded by count
proc fit_tail::simplex {start steps opts} {
    set n [llength $start]
    set points [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set p $start
        lset p $i [expr {[lindex $p $i] + [lindex $steps $i]}]
        lappend points $p
    }
    set values {}
    foreach p $points { lappend values [cost $p $opts] }
    set iterations [dict get $opts -iterations]
    for {set iter 0} {$iter < $iterations} {incr iter} {
        set order [lsort -real -indices $values]
        set sortedPoints {}; set sortedValues {}
        foreach i $order {
            lappend sortedPoints [lindex $points $i]
            lappend sortedValues [lindex $values $i]
        }
        set points $sortedPoints; set values $sortedValues
        set centroid [lrepeat $n 0.0]
        foreach p [lrange $points 0 end-1] {
            set next {}
            foreach c $centroid v $p { lappend next [expr {$c + $v/$n}] }
            set centroid $next
        }
        set worst [lindex $points end]
        set reflected {}
        foreach c $centroid w $worst { lappend reflected [expr {2.0*$c - $w}] }
        set fr [cost $reflected $opts]
        if {$fr < [lindex $values 0]} {
            set expanded {}
            foreach c $centroid w $worst { lappend expanded [expr {3.0*$c - 2.0*$w}] }
            set fe [cost $expanded $opts]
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
            set fc [cost $contracted $opts]
            if {$fc < [lindex $values end]} {
                lset points end $contracted; lset values end $fc
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set shrunk {}
                    foreach b $best v [lindex $points $i] { lappend shrunk [expr {0.5*($b + $v)}] }
                    lset points $i $shrunk
                    lset values $i [cost $shrunk $opts]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $points $best] [lindex $values $best]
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
