# Tests of the ion-tail fit
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. model fit_tail.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known answer of the shaper and the excursion
test step-peak {an ideal step peaks at 2 e^-2 of its height at 2 tau} -body {
    proc unit {t} { expr {$t > 0 ? 1.0 : 0.0} }
    set peak 0.0
    set tpeak 0.0
    foreach {t v} [fit_tail::response {1.0 0.0 1e-6 0.0 2e-6} 100e-9 unit 1e-6] {
        if {$v > $peak} { set peak $v; set tpeak $t }
    }
    list [near $peak [expr {2.0*exp(-2.0)}] 1e-4] [near $tpeak 200e-9 3e-9]
} -result {1 1}

test excursion-known {excursion is the largest magnitude after the peak, over the peak} -body {
    set samples {0 0 1e-6 2.0 2.5e-6 -0.1 5e-6 0.04 20e-6 -1.0}
    fit_tail::excursion $samples {1e-6 10e-6}
} -result 5.0

test excursion-order {the worst of a positive and a negative excursion, in both orders} -body {
    set first [fit_tail::excursion {0 0 1e-6 2.0 3e-6 0.06 4e-6 -0.02} {1e-6 10e-6}]
    set second [fit_tail::excursion {0 0 1e-6 2.0 3e-6 -0.02 4e-6 0.06} {1e-6 10e-6}]
    list $first $second
} -result {3.0 3.0}

test residual-order {the worst over the scales does not depend on their order} -body {
    set opts [fit_tail::options {-scales {0.75 1.3}}]
    dict set opts -charge {fit_tail::hyperbola_charge 2e-9 50e-6}
    set forward [fit_tail::residual {0.45 0.2 0.4e-6 0.35 3.7e-6} $opts]
    dict set opts -scales {1.3 0.75}
    set backward [fit_tail::residual {0.45 0.2 0.4e-6 0.35 3.7e-6} $opts]
    dict set opts -scales 0.75
    set low [fit_tail::residual {0.45 0.2 0.4e-6 0.35 3.7e-6} $opts]
    dict set opts -scales 1.3
    set high [fit_tail::residual {0.45 0.2 0.4e-6 0.35 3.7e-6} $opts]
    list [expr {$forward == $backward}] [expr {$forward == max($low, $high)}] [expr {$low != $high}]
} -result {1 1 1}

# Fits
# The window after the peak leaves the weights loosely determined, so the
# tolerances are 0.07 on each weight and 15% on each time constant.
test known-fit {a detector built from known terms is recovered} -body {
    puts "fitting a detector of known terms"
    set result [fit_tail::fit -charge {fit_tail::exponential_charge {0.45 0.25 0.3e-6 0.30 2.5e-6}} \
        -scales 1.0 -iterations 150 -noise_weight 0]
    list [near [dict get $result K0] 0.45 0.07] [near [dict get $result K1] 0.25 0.07] \
        [near [dict get $result K2] 0.30 0.07] [near [dict get $result T1] 0.3e-6 0.045e-6] \
        [near [dict get $result T2] 2.5e-6 0.375e-6] [expr {[dict get $result residual_pct] < 0.02}]
} -result {1 1 1 1 1 1}

test doubled-t0-scaled {doubling t0 with every time doubles T1 and T2 and keeps the weights} -body {
    puts "fitting t0 = 2 ns and its doubled copy"
    set base [fit_tail::fit -t0 2e-9 -scales 1.0 -iterations 150]
    set doubled [fit_tail::fit -t0 4e-9 -tau 200e-9 -window {2e-6 20e-6} -cut 100e-6 \
        -scales 1.0 -iterations 150 -start {0.38 0.32 0.54e-6 6.0e-6}]
    list [near [expr {[dict get $doubled T1]/[dict get $base T1]}] 2.0 0.02] \
        [near [expr {[dict get $doubled T2]/[dict get $base T2]}] 2.0 0.02] \
        [near [dict get $doubled K0] [dict get $base K0] 0.01] \
        [near [dict get $doubled K1] [dict get $base K1] 0.01]
} -result {1 1 1 1}

test doubled-t0 {a slower detector start needs a smaller direct weight} -body {
    puts "fitting t0 = 4 ns at the same shaper"
    set base [fit_tail::fit -t0 2e-9 -scales 1.0 -iterations 150]
    set slow [fit_tail::fit -t0 4e-9 -scales 1.0 -iterations 150]
    expr {[dict get $slow K0] < [dict get $base K0] - 0.01}
} -result 1

test scale-list {a fit over the R C scales holds every scale better than a typical fit} -body {
    puts "fitting over the R C scales 0.75 to 1.3"
    set scales {0.75 1.0 1.3}
    set wide [fit_tail::fit -scales $scales -iterations 120]
    set typical [fit_tail::fit -scales 1.0 -iterations 120]
    set opts [fit_tail::options [list -scales $scales]]
    dict set opts -charge {fit_tail::hyperbola_charge 2e-9 50e-6}
    set terms [list [dict get $typical K0] [dict get $typical K1] [dict get $typical T1] \
        [dict get $typical K2] [dict get $typical T2]]
    set typicalOverScales [fit_tail::residual $terms $opts]
    list [expr {[dict get $wide residual_pct] < $typicalOverScales}] \
        [expr {[dict get $wide residual_pct] < 0.5}]
} -result {1 1}

# Garbled input
test garbled-t0 {a t0 that is not a number is refused} -body {
    fit_tail::fit -t0 abc
} -returnCodes error -match glob -result {*-t0 must be a positive number*}

test garbled-scales {an empty or negative scale list is refused} -body {
    list [catch {fit_tail::fit -scales {}}] [catch {fit_tail::fit -scales {1.0 -0.5}}]
} -result {1 1}

test garbled-window {a falling window is refused} -body {
    fit_tail::fit -window {10e-6 1e-6}
} -returnCodes error -match glob -result {*-window must rise*}

test garbled-options {an odd option list or an unknown option is refused} -body {
    list [catch {fit_tail::fit -t0}] [catch {fit_tail::fit -speed 3}]
} -result {1 1}

test garbled-samples {samples that are not numbers are refused} -body {
    fit_tail::excursion {0 0 1e-6 x 2e-6 0.1 3e-6 0.0} {1e-6 10e-6}
} -returnCodes error -match glob -result {*not a number*}

test no-peak {a signal with no positive peak is refused} -body {
    fit_tail::excursion {0 0 1e-6 -1 2e-6 -2 3e-6 0.0} {1e-6 10e-6}
} -returnCodes error -match glob -result {*no positive peak*}

# Step-response fits
# Build the filter's output for a step at 4 us from known terms
proc filter_record {terms gain input_step} {
    lassign [fit_tail::step_terms $terms] a1 ta a2 tb
    set times {}
    set values {}
    for {set i 0} {$i < 4400} {incr i} {
        set t [expr {$i*10e-9}]
        set after [expr {$t - 4e-6}]
        lappend times $t
        if {$after <= 0} {
            lappend values 0.7
        } else {
            lappend values [expr {0.7 + $input_step*$gain*(1.0 + $a1*exp(-$after/$ta) + $a2*exp(-$after/$tb))}]
        }
    }
    list $times $values
}

test step-terms-round {terms come back from their own step response} -body {
    lassign [fit_tail::step_terms {0.45 0.2 0.5e-6 0.35 4.5e-6}] a1 ta a2 tb
    set terms [fit_tail::terms_of_step $a1 $ta $a2 $tb]
    set result {}
    foreach value $terms expected {0.45 0.2 0.5e-6 0.35 4.5e-6} {
        lappend result [near $value $expected [expr {1e-9*abs($expected) + 1e-12}]]
    }
    set result
} -result {1 1 1 1 1}

test step-jump {the step jumps to 1/K0 of its settled value} -body {
    lassign [fit_tail::step_terms {0.4 0.25 0.3e-6 0.35 3e-6}] a1 ta a2 tb
    near [expr {1.0 + $a1 + $a2}] 2.5 1e-9
} -result 1

test step-fit-known {a filter of known terms is recovered from its step} -body {
    puts "fitting a filter step of known terms"
    lassign [filter_record {0.45 0.2 0.5e-6 0.35 4.5e-6} -1.0 -0.1] times values
    set fit [fit_tail::fit_step $times $values 0.7 4e-6 -0.1 -to 39.9e-6]
    list [near [dict get $fit K0] 0.45 0.005] [near [dict get $fit K1] 0.2 0.005] \
        [near [dict get $fit T1] 0.5e-6 0.01e-6] [near [dict get $fit K2] 0.35 0.005] \
        [near [dict get $fit T2] 4.5e-6 0.05e-6] [near [dict get $fit gain] -1.0 0.002]
} -result {1 1 1 1 1 1}

test step-fit-sign {a rising step of the same filter gives the same terms and the gain's sign} -body {
    puts "fitting the same filter on a rising step"
    lassign [filter_record {0.45 0.2 0.5e-6 0.35 4.5e-6} -1.0 0.1] times values
    set fit [fit_tail::fit_step $times $values 0.7 4e-6 0.1 -to 39.9e-6]
    list [near [dict get $fit K0] 0.45 0.005] [near [dict get $fit T2] 4.5e-6 0.05e-6] \
        [near [dict get $fit gain] -1.0 0.002]
} -result {1 1 1}

test step-fit-slow {doubling both time constants doubles the fitted ones} -body {
    puts "fitting a filter with doubled time constants"
    lassign [filter_record {0.45 0.2 1.0e-6 0.35 9.0e-6} -1.0 -0.1] times values
    set fit [fit_tail::fit_step $times $values 0.7 4e-6 -0.1 -to 39.9e-6]
    list [near [dict get $fit T1] 1.0e-6 0.02e-6] [near [dict get $fit T2] 9.0e-6 0.2e-6]
} -result {1 1}

test step-fit-garbled {a word among the samples, a zero step or an empty window is refused} -body {
    lassign [filter_record {0.45 0.2 0.5e-6 0.35 4.5e-6} -1.0 -0.1] times values
    set broken [lreplace $values 1000 1000 x]
    list [catch {fit_tail::fit_step $times $broken 0.7 4e-6 -0.1}] \
        [catch {fit_tail::fit_step $times $values 0.7 4e-6 0.0}] \
        [catch {fit_tail::fit_step $times $values 0.7 50e-6 -0.1}] \
        [catch {fit_tail::fit_step $times $values 0.7 4e-6 -0.1 -speed 3}]
} -result {1 1 1 1}

test golden-known {the least of a parabola, on either side of the middle} -body {
    proc parabola {centre x} { expr {($x - $centre)**2} }
    list [format %.4f [fit_tail::golden {parabola 0.3} -1.0 1.0 60]] [format %.4f [fit_tail::golden {parabola -0.6} -1.0 1.0 60]]
} -result {0.3000 -0.6000}

cleanupTests
