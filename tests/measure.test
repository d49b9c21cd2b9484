# Tests of the bench measurements
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build a pulse on a baseline with two late excursions
proc pulse {first second} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1400} {incr i} {
        set t [expr {$i*10e-9}]
        set v 0.5
        if {$t >= 1e-6} {
            set x [expr {($t - 1e-6)/100e-9}]
            set v [expr {$v + 0.25*($x*$x/2.0)*exp(-$x)/(2.0*exp(-2.0))}]
        }
        if {abs($t - 3e-6) < 1e-12} { set v [expr {$v + $first}] }
        if {abs($t - 6e-6) < 1e-12} { set v [expr {$v + $second}] }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test residual-known {a 5 mV step 2 us after a 250 mV peak is 2 percent} -body {
    lassign [pulse 0.005 0.0] times values
    lassign [measure::residual $times $values 0 0.9e-6 1e-6 {1e-6 10e-6}] percent height tpeak baseline
    list [near $percent 2.0 0.01] [near $height 0.25 1e-4] [near $tpeak 1.2e-6 11e-9] [near $baseline 0.5 1e-9]
} -result {1 1 1 1}

test residual-order {the worst of a rise and a dip, in both orders} -body {
    lassign [pulse 0.005 -0.0075] times values
    set first [lindex [measure::residual $times $values 0 0.9e-6 1e-6 {1e-6 10e-6}] 0]
    lassign [pulse -0.0075 0.005] times values
    set second [lindex [measure::residual $times $values 0 0.9e-6 1e-6 {1e-6 10e-6}] 0]
    list [near $first 3.0 0.01] [near $second 3.0 0.01]
} -result {1 1}

test residual-short {a record that ends inside the window fails} -body {
    lassign [pulse 0.0 0.0] times values
    measure::residual $times $values 0 0.9e-6 1e-6 {1e-6 20e-6}
} -returnCodes error -match glob -result {*ends before the window*}

test inl-known {a parabola on three points has a known deviation} -body {
    lassign [measure::inl {-1 0 1} {1 0 1} 2.0] percent slope intercept
    list [near $percent [expr {100.0/3.0}] 1e-9] [near $slope 0.0 1e-12] [near $intercept [expr {2.0/3.0}] 1e-12]
} -result {1 1 1}

test inl-line {a straight line with gain 5 has no deviation} -body {
    lassign [measure::inl {0 25 50 75 100} {0.1 0.225 0.35 0.475 0.6} 0.5] percent slope
    list [near $percent 0.0 1e-9] [near $slope 0.005 1e-12]
} -result {1 1}

test inl-garbled {too few points or a word among them fail} -body {
    list [catch {measure::inl {0 1} {0 1} 1}] [catch {measure::inl {0 1 2} {0 x 2} 1}] \
        [catch {measure::inl {1 1 1} {0 1 2} 1}]
} -result {1 1 1}

test farthest-order {one high and one low ratio, in both orders} -body {
    list [lindex [measure::farthest {1.30 0.75 1.0} 1.0] 0] [lindex [measure::farthest {0.75 1.30 1.0} 1.0] 0] \
        [lindex [measure::farthest {1.02 0.90} 1.0] 0] [lindex [measure::farthest {0.90 1.02} 1.0] 0]
} -result {1.30 1.30 0.90 0.90}

test farthest-garbled {an empty or garbled list fails} -body {
    list [catch {measure::farthest {} 1.0}] [catch {measure::farthest {1.0 nan?} 1.0}]
} -result {1 1}

# Loop gain with a dominant pole at 100 Hz and a second pole, T = A0/((1 + s/w1)(1 + s/w2))
proc loop {unity second {sign 1}} {
    set frequencies {}; set magnitudes {}; set phases {}
    set first 100.0
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e3*10**($i/50.0)}]
        set magnitude [expr {($unity/$first)/(sqrt(1.0 + ($f/$first)**2)*sqrt(1.0 + ($f/$second)**2))}]
        set phase [expr {-(atan($f/$first) + atan($f/$second))*180.0/acos(-1)}]
        if {$sign < 0} { set phase [expr {$phase + 180.0}] }
        lappend frequencies $f; lappend magnitudes $magnitude; lappend phases $phase
    }
    list $frequencies $magnitudes $phases
}

test margin-known {an integrator with its second pole at the crossing has 51.8 degrees} -body {
    lassign [loop 1e6 1e6] f m p
    lassign [measure::phase_margin $f $m $p] margin crossing
    list [near $margin 51.83 0.2] [near $crossing 0.786e6 0.01e6]
} -result {1 1}

test margin-second-pole {halving the second pole lowers the margin to 38.7 degrees} -body {
    lassign [loop 1e6 0.5e6] f m p
    near [lindex [measure::phase_margin $f $m $p] 0] 38.67 0.3
} -result 1

test margin-positive {a positive-feedback loop, -100/((1 + jf/1 kHz)(1 + jf/1 MHz)), fails} -body {
    set frequencies {}; set magnitudes {}; set phases {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {10.0*10**($i/50.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {100.0/(sqrt(1.0 + ($f/1e3)**2)*sqrt(1.0 + ($f/1e6)**2))}]
        lappend phases [expr {180.0 - (atan($f/1e3) + atan($f/1e6))*180.0/acos(-1)}]
    }
    measure::phase_margin $frequencies $magnitudes $phases
} -returnCodes error -match glob -result {*positive feedback*}

test margin-sign {the same loop with its sign flipped fails, unflipped passes} -body {
    lassign [loop 1e6 1e6 -1] f m p
    set flipped [catch {measure::phase_margin $f $m $p}]
    lassign [loop 1e6 1e6] f m p
    list $flipped [catch {measure::phase_margin $f $m $p}]
} -result {1 0}

# Integrator crossing at 1 MHz, with a phase step of -181 degrees at 10 kHz and
# a rise of 180 degrees spread over the decade around 100 kHz
proc stepped_loop {extra} {
    set frequencies {}; set magnitudes {}; set phases {}
    for {set i 0} {$i <= 120} {incr i} {
        set decade [expr {3.0 + $i/20.0}]
        set f [expr {10**$decade}]
        set phase -90.0
        if {$decade > 4.0} { set phase [expr {$phase - 181.0}] }
        set rise [expr {min(1.0, max(0.0, $decade - 4.5))}]
        set phase [expr {$phase + 180.0*$rise + $extra*($decade - 3.0)/3.0}]
        lappend frequencies $f
        lappend magnitudes [expr {1e6/$f}]
        lappend phases [measure::wrap_degrees $phase]
    }
    list $frequencies $magnitudes $phases
}

test margin-step {a phase record that steps across 180 degrees keeps its 89 degree margin} -body {
    lassign [stepped_loop 0.0] f m p
    lassign [measure::phase_margin $f $m $p] margin crossing
    list [near $margin 89.0 0.01] [near $crossing 1e6 1.0]
} -result {1 1}

test margin-negative {a crossing at -200 degrees reads -20, not +20} -body {
    lassign [stepped_loop -109.0] f m p
    near [lindex [measure::phase_margin $f $m $p] 0] -20.0 0.01
} -result 1

test margin-coarse {a step of nearly 180 degrees across the crossing fails} -body {
    set f {1e5 1e6 1e7}
    measure::phase_margin $f {10.0 1.5 0.1} {-90.0 -91.0 89.0}
} -returnCodes error -match glob -result {*too coarse*}

test pileup-known {a second charge held 10 mV low on a 400 mV step reads -2.5%, one 2 mV high +0.5%} -body {
    lassign [measure::pileup_errors 0.2 0.6 {0.59 0.602}] low high
    list [near $low -2.5 1e-9] [near $high 0.5 1e-9]
} -result {1 1}

test pileup-falling {a falling output keeps the error's sign against its own step} -body {
    near [measure::pileup_errors 1.0 0.6 {0.61}] -2.5 1e-9
} -result 1

test pileup-garbled {no step, no held value or a value that is not a number fails} -body {
    list [catch {measure::pileup_errors 0.5 0.5 {0.6}}] [catch {measure::pileup_errors 0.2 0.6 {}}] [catch {measure::pileup_errors 0.2 0.6 {nan}}] [catch {measure::pileup_errors 0.2 x {0.6}}]
} -result {1 1 1 1}

test spacing-known {the spacing is the smallest from which every larger one is within the limit, in either order} -body {
    list [measure::min_spacing {2 5 10 20} {-11.3 -1.96 -0.02 0.01} 1.0] [measure::min_spacing {20 10 5 2} {0.01 -0.02 -1.96 -11.3} 1.0] \
        [measure::min_spacing {2 5 10 20} {0.5 1.5 0.2 0.1} 1.0] [measure::min_spacing {2 5 10 20} {0.5 0.2 0.1 0.05} 1.0]
} -result {10 10 10 2}

test spacing-none {a miss at the largest spacing gives no spacing, unequal lists fail} -body {
    list [measure::min_spacing {2 5 10 20} {1.3 1.2 1.1 1.1} 1.0] [catch {measure::min_spacing {2 5} {1.0} 1.0}] [catch {measure::min_spacing {} {} 1.0}]
} -result {{} 1 1}

test nominal-code-known {the committed trim_nominal holds code 6, and bits read in their own places} -body {
    set path [makeFile ".subckt trim_nominal tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss\nxbit0 tp_trim0 vdd vss control_level level={vdd}\nxbit1 tp_trim1 vdd vss control_level level={vdd}\nxbit2 tp_trim2 vdd vss control_level level=0\nxbit3 tp_trim3 vdd vss control_level level=0\n.ends\n" code3.spice]
    list [measure::nominal_code benches/include/controls.spice] [measure::nominal_code $path]
} -result {6 3}

test nominal-code-garbled {a missing file, a missing bit or an odd level fails} -body {
    set short [makeFile ".subckt trim_nominal tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss\nxbit0 tp_trim0 vdd vss control_level level=0\n.ends\n" short.spice]
    set odd [makeFile ".subckt trim_nominal tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd vss\nxbit0 tp_trim0 vdd vss control_level level=0.9\nxbit1 tp_trim1 vdd vss control_level level=0\nxbit2 tp_trim2 vdd vss control_level level=0\nxbit3 tp_trim3 vdd vss control_level level=0\n.ends\n" odd.spice]
    list [catch {measure::nominal_code nokit.spice}] [catch {measure::nominal_code $short}] [catch {measure::nominal_code $odd}]
} -result {1 1 1}

test margin-garbled {a loop gain below one, or lists of unequal length, fail} -body {
    list [catch {measure::phase_margin {1 2} {0.5 0.1} {0 -10}}] [catch {measure::phase_margin {1 2 3} {5 0.1} {0 -10 -20}}]
} -result {1 1}

test rms-known {a flat 1 nV/rtHz over 100 Hz gives 10 nV} -body {
    near [measure::integrate_rms {0 50 100} {1e-9 1e-9 1e-9}] 1e-8 1e-15
} -result 1

test rms-garbled {falling frequencies fail} -body {
    measure::integrate_rms {100 50} {1e-9 1e-9}
} -returnCodes error -match glob -result {*must rise*}

test wrdata-read {two vectors are read from their columns} -body {
    set path [makeFile "0 1 0 2\n1e-9 1.5 1e-9 2.5\n" data.txt]
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data x] [dict get $data a] [dict get $data b]
} -result {{0 1e-9} {1 1.5} {2 2.5}}

test wrdata-garbled {a short line, a word or a missing file fail} -body {
    set short [makeFile "0 1 0\n1 2 1\n" short.txt]
    set word [makeFile "0 1 0 x\n1 2 1 3\n" word.txt]
    list [catch {measure::read_wrdata $short {a b}}] [catch {measure::read_wrdata $word {a b}}] \
        [catch {measure::read_wrdata /nonexistent/file {a}}]
} -result {1 1 1}

test first-rise {the first rising crossing, not a later one or a fall} -body {
    measure::first_rise {0 1 2 3 4 5} {1.8 0 0 1.8 0 1.8} 0.9
} -result 3

test first-rise-never {a signal that never rises fails} -body {
    measure::first_rise {0 1 2} {0 0.1 0.2} 0.9
} -returnCodes error -match glob -result {*never rises*}

test worst-difference {the largest gap of either sign inside the interval} -body {
    set times {0 1 2 3 4}
    list [measure::worst_difference $times {0 0.5 0.1 -0.3 9} {0 0 0 0 0} 1 3] \
        [measure::worst_difference $times {0 -0.3 0.1 0.5 9} {0 0 0 0 0} 1 3]
} -result {0.5 0.5}

test worst-difference-short {an interval past the record fails} -body {
    measure::worst_difference {0 1 2} {0 0 0} {0 0 0} 1 5
} -returnCodes error -match glob -result {*record ends*}

# Figures of a known loop, gm 1 mS into 1 MOhm and 1 pF, fed back through
# 90 kOhm over 10 kOhm. Its loop gain at the sensing node is gm Z Rn/(Rf+Rn):
# 9.0909 - 0.0052j at 1 kHz and 2.786e-5 - 0.015915j at 1 GHz.
test injection-known {double injection gives the loop gain at 1 kHz and 1 GHz} -body {
    set low [measure::double_injection {-0.990991 5.60953e-5} {0.00900901 5.60953e-5} {-0.0900900898 5.09957e-6}]
    set high [measure::double_injection {-3.09186e-4 1.75016e-2} {0.999691 1.75016e-2} {-2.81079e-5 1.59105e-3}]
    list [near [lindex $low 0] 9.0909 0.002] [near [lindex $low 1] -0.0052 0.0005] \
        [near [lindex $high 0] 2.786e-5 0.2e-5] [near [lindex $high 1] -0.015915 0.0002]
} -result {1 1 1 1}

test injection-swapped {a current of the wrong sign does not give the loop gain} -body {
    set low [measure::double_injection {-0.990991 5.60953e-5} {0.00900901 5.60953e-5} {0.0900900898 -5.09957e-6}]
    near [lindex $low 0] 9.0909 1.0
} -result 0

test injection-garbled {a zero voltage on the loaded side fails} -body {
    measure::double_injection {1 0} {0 0} {0.1 0}
} -returnCodes error -match glob -result {*complex zero*}

test largest-known {the largest sample inside the interval only} -body {
    list [measure::largest {0 1 2 3} {5 -1 2 9} 1 2] [measure::largest {0 1 2 3} {5 2 -1 9} 1 2]
} -result {2 2}

test largest-empty {an interval with no samples fails} -body {
    measure::largest {0 1} {0 1} 5 6
} -returnCodes error -match glob -result {*no samples*}

test decay-known {a 10 us decay of either sign is recovered} -body {
    set times {}; set falling {}; set rising {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i*0.1e-6}]
        lappend times $t
        lappend falling [expr {1.4 - 0.25*exp(-$t/10e-6)}]
        lappend rising [expr {0.7 + 0.5*exp(-$t/5e-6)}]
    }
    list [near [measure::decay_time $times $falling 1.4 1e-6 6e-6] 10e-6 0.01e-6] \
        [near [measure::decay_time $times $rising 0.7 1e-6 6e-6] 5e-6 0.01e-6]
} -result {1 1}

test decay-garbled {a signal that grows or crosses its baseline fails} -body {
    list [catch {measure::decay_time {0 1 2} {0.1 0.2 0.3} 0 0 2}] [catch {measure::decay_time {0 1 2} {0.1 0 -0.1} 0 0 2}]
} -result {1 1}

test ngspice-known {a divider's node voltage comes back in the log} -body {
    set deck [makeFile "divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\necho vb = \$&v(b)\n.endc\n.end" divider.sp]
    set text [measure::run_ngspice test $deck [file join [temporaryDirectory] divider.log]]
    regexp -line {^vb = (\S+)} $text -> vb
    near $vb 0.25 1e-6
} -cleanup {
    file delete [file join [temporaryDirectory] divider.log]
} -result 1

test ngspice-missing {a deck that is not there fails} -body {
    measure::run_ngspice test [file join [temporaryDirectory] nodeck.sp] [file join [temporaryDirectory] nodeck.log]
} -returnCodes error -match glob -result {test: no deck*}

test ngspice-garbled {a log that reports an error fails} -body {
    set deck [makeFile "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nonode)\n.endc\n.end" broken.sp]
    measure::run_ngspice test $deck [file join [temporaryDirectory] broken.log]
} -cleanup {
    file delete [file join [temporaryDirectory] broken.log]
} -returnCodes error -match glob -result {test: ngspice reported on broken.sp: *}

test ngspice-folder {a deck runs inside its folder, which then is the current one no longer} -body {
    set folder [file join [temporaryDirectory] ngspice_folder]
    file mkdir $folder
    set handle [open [file join $folder half.sp] w]
    puts $handle "half\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho vb = \$&v(b)\n.endc\n.end"
    close $handle
    set here [pwd]
    set text [measure::run_ngspice test half.sp half.log $folder]
    regexp -line {^vb = (\S+)} $text -> vb
    list [near $vb 1.0 1e-6] [file exists [file join $folder half.log]] [expr {[pwd] eq $here}] \
        [catch {measure::run_ngspice test none.sp none.log $folder}] [expr {[pwd] eq $here}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] ngspice_folder]
} -result {1 1 1 1 1}

test ngspice-transient-op {a deck whose operating point falls back to a transient one fails} -body {
    set deck [makeFile "fallback\ni1 0 1 1\nc1 1 0 1n\n.control\ntran 1n 10n\n.endc\n.end" fallback.sp]
    measure::run_ngspice test $deck [file join [temporaryDirectory] fallback.log]
} -cleanup {
    file delete [file join [temporaryDirectory] fallback.log]
} -returnCodes error -match glob -result {test: ngspice fell back to a transient operating point on fallback.sp: Note: Transient op started}

test settled-start-known {a deck log with a DC operating point passes, one from a transient fails} -body {
    set settled [makeFile "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n--------------------------\nvdd 1.8\n" settled.log]
    set fallback [makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nInitial Transient Solution\n--------------------------\nvdd 1.8\n" fallback_op.log]
    list [catch {measure::settled_start test $settled}] [catch {measure::settled_start test $fallback} message] $message
} -result {0 1 {test: ngspice fell back to a transient operating point on fallback_op.log: Note: Transient op started}} -match glob

test settled-start-garbled {a missing log, or one with no operating point, fails} -body {
    set empty [makeFile "Circuit: empty\n" empty_op.log]
    list [catch {measure::settled_start test [file join [temporaryDirectory] none.log]} missing] \
        [catch {measure::settled_start test $empty} unread] $missing $unread
} -match glob -result {1 1 {test: no ngspice log *} {test: * holds no initial transient solution}}

test line-known {a line of 300 e- plus 50 e- per pF is found exactly} -body {
    lassign [measure::line_fit {5 10 15 20 25 30} {550 800 1050 1300 1550 1800}] slope intercept worst
    list [near $slope 50 1e-9] [near $intercept 300 1e-9] [near $worst 0 1e-9]
} -result {1 1 1}

test line-scatter {one point 30 e- high moves the line and is the largest deviation} -body {
    lassign [measure::line_fit {5 10 15 20 25 30} {550 800 1080 1300 1550 1800}] slope intercept worst
    list [near $slope [expr {50 - 75/437.5}] 1e-9] [near $intercept 308 1e-9] [near $worst [expr {30 - 8 + 15*75/437.5}] 1e-9]
} -result {1 1 1}

test line-falling {a falling line keeps its sign} -body {
    lassign [measure::line_fit {30 5 20} {100 350 200}] slope intercept
    list [near $slope -10 1e-9] [near $intercept 400 1e-9]
} -result {1 1}

test line-garbled {a value that is not a number, unequal lists or one x value fail} -body {
    list [catch {measure::line_fit {5 10 15} {550 nan 1050}}] [catch {measure::line_fit {5 10 15} {550 800}}] [catch {measure::line_fit {10 10 10} {1 2 3}}] [catch {measure::line_fit {} {}}]
} -result {1 1 1 1}

# Build a ramp of a given slope that starts at 1 us and runs to 5 us
proc ramp {slope} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {1e-6 + $i*10e-9}]
        lappend times $t
        lappend values [expr {1.2 + $slope*($t - 1e-6)}]
    }
    list $times $values
}

test drift-known {a rise of 1 mV over the 2 us before an event at 4 us is 0.2 percent of 500 mV} -body {
    lassign [ramp 500.0] times values
    set percent [measure::drift $times $values 4e-6 2e-6 0.5]
    near $percent [expr {0.2*0.9}] 1e-6
} -result 1

test drift-sign {a falling output gives a negative drift, and a flat one none} -body {
    lassign [ramp -500.0] times values
    set falling [measure::drift $times $values 4e-6 2e-6 0.5]
    lassign [ramp 0.0] times values
    set flat [measure::drift $times $values 4e-6 2e-6 0.5]
    list [near $falling -0.18 1e-6] [near $flat 0 1e-9]
} -result {1 1}

test drift-missing {a record that starts too late, ends too early or is empty fails} -body {
    lassign [ramp 500.0] times values
    list [catch {measure::drift $times $values 2.5e-6 2e-6 0.5}] [catch {measure::drift $times $values 6e-6 2e-6 0.5}] \
        [catch {measure::drift {} {} 4e-6 2e-6 0.5}] [catch {measure::drift $times [lrange $values 1 end] 4e-6 2e-6 0.5}]
} -result {1 1 1 1}

# Build an output that settles from ready at 16 us toward 0.21 V by an
# exponential of a given step and 12 us, after a level of 0.1 V before ready
proc settling {step {spike_time 0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 700} {incr i} {
        set t [expr {10e-6 + $i*0.1e-6}]
        lappend times $t
        if {$t < 16e-6} {
            set v 0.1
        } else {
            set v [expr {0.21 - $step*exp(-($t - 16e-6)/12e-6)}]
        }
        if {abs($t - $spike_time) < 1e-9} {
            set v [expr {$v + 0.05}]
        }
        lappend values $v
    }
    list $times $values
}

test settled-known {an output 2.74 mV below its settled value at ready reads 0.6006 percent of 453 mV, and still rises by 0.00475 percent} -body {
    lassign [settling 2.74e-3] times values
    lassign [measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0.453 0.05] excursion movement
    list [near $excursion 0.6006 0.002] [near $movement 0.00475 0.0002]
} -result {1 1}

test settled-sign {an output settling from above reads the same excursion, with a falling movement} -body {
    lassign [settling -2.74e-3] times values
    lassign [measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0.453 0.05] excursion movement
    list [near $excursion 0.6006 0.002] [near $movement -0.00475 0.0002]
} -result {1 1}

test settled-moving {an output still rising or falling by 1 mV over the last 10 us fails} -body {
    set results {}
    foreach slope {100.0 -100.0} {
        set times {}
        set values {}
        for {set i 0} {$i <= 650} {incr i} {
            set t [expr {16e-6 + $i*0.1e-6}]
            lappend times $t
            lappend values [expr {0.21 + $slope*($t - 16e-6)}]
        }
        lappend results [catch {measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0.453 0.05} message]
    }
    lappend results $message
} -result {1 1 {measure: the signal still moves by -0.199% of full scale over the 10 us before 76 us, more than 0.05%}}

test settled-window {a 50 mV spike just before the window is left out, and one just inside it counts} -body {
    lassign [settling 0 15.9e-6] times values
    lassign [measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0.5 0.05] before
    lassign [settling 0 16.5e-6] times values
    lassign [measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0.5 0.05] inside
    list [near $before 0 1e-9] [near $inside 10.0 1e-6]
} -result {1 1}

test settled-missing {a record that ends before the window, an empty one or a zero full scale fails} -body {
    lassign [settling 2.74e-3] times values
    list [catch {measure::settled_excursion $times $values 16e-6 90e-6 10e-6 0.453 0.05}] \
        [catch {measure::settled_excursion {} {} 16e-6 76e-6 10e-6 0.453 0.05}] \
        [catch {measure::settled_excursion $times $values 16e-6 76e-6 10e-6 0 0.05}]
} -result {1 1 1}

test worst-magnitude-drifts {the value of largest size keeps its sign, in both orders} -body {
    list [measure::worst_magnitude {0.02 -0.05}] [measure::worst_magnitude {-0.05 0.02}] \
        [measure::worst_magnitude {0.05 -0.02}] [measure::worst_magnitude {-0.02 0.05}]
} -result {-0.05 -0.05 0.05 0.05}

test worst-magnitude-garbled-drifts {an empty list or a value that is not a number fails} -body {
    list [catch {measure::worst_magnitude {}}] [catch {measure::worst_magnitude {0.1 nan}}] [catch {measure::worst_magnitude {0.1 x}}]
} -result {1 1 1}

test worst-magnitude {the value of largest magnitude keeps its sign, in either order} -body {
    list [measure::worst_magnitude {0.3 -0.9}] [measure::worst_magnitude {-0.9 0.3}] \
        [measure::worst_magnitude {0.2 -0.1}] [measure::worst_magnitude {-0.1 0.2}]
} -result {-0.9 -0.9 0.2 0.2}

test worst-magnitude-garbled {an empty list or a value that is not a number fails} -body {
    list [catch {measure::worst_magnitude {}}] [catch {measure::worst_magnitude {0.1 abc}}]
} -result {1 1}

# A peak time of 200 ns plus 10 ns a code, counting each run
proc peak_of_code {code} {
    incr ::code_runs
    expr {200.0 + 10.0*$code}
}

test nearest-code-known {the code nearest the target is found in at most six runs} -body {
    set result {}
    foreach target {260 263 267 199 400} {
        set ::code_runs 0
        lassign [measure::nearest_code peak_of_code $target 16] code figures
        lappend result $code [expr {$::code_runs <= 6}] [dict get $figures $code]
    }
    set result
} -result {6 1 260.0 6 1 260.0 7 1 270.0 0 1 200.0 15 1 350.0}

test nearest-code-falling-gap {a figure with an uneven step picks the nearer side} -body {
    lassign [measure::nearest_code {apply {{code} {expr {$code < 9 ? 240.0 + $code : 300.0 + $code}}}} 258 16] below
    lassign [measure::nearest_code {apply {{code} {expr {$code < 9 ? 240.0 + $code : 262.0 + $code}}}} 265 16] above
    list $below $above
} -result {8 9}

test nearest-code-garbled {a figure that is not a number or a bad count fails} -body {
    list [catch {measure::nearest_code {apply {{code} {return nan?}}} 260 16}] \
        [catch {measure::nearest_code peak_of_code 260 0}] [catch {measure::nearest_code peak_of_code 260 x}]
} -result {1 1 1}

test ngspice-together {two decks run at once and each log comes back in order} -body {
    set first [makeFile "first\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\necho vb = \$&v(b)\n.endc\n.end" first.sp]
    set second [makeFile "second\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho vb = \$&v(b)\n.endc\n.end" second.sp]
    set logs [list [file join [temporaryDirectory] first.log] [file join [temporaryDirectory] second.log]]
    lassign [measure::run_ngspice_together test [list $first $second] $logs] one two
    regexp -line {^vb = (\S+)} $one -> a
    regexp -line {^vb = (\S+)} $two -> b
    list [near $a 0.25 1e-6] [near $b 0.75 1e-6]
} -cleanup {
    file delete {*}$logs
} -result {1 1}

test ngspice-together-garbled {a broken or missing deck beside a good one fails} -body {
    set good [makeFile "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end" good.sp]
    set broken [makeFile "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nonode)\n.endc\n.end" broken2.sp]
    set logs [list [file join [temporaryDirectory] good.log] [file join [temporaryDirectory] broken2.log]]
    list [catch {measure::run_ngspice_together test [list $good $broken] $logs}] \
        [catch {measure::run_ngspice_together test [list $broken $good] [lreverse $logs]}] \
        [catch {measure::run_ngspice_together test [list $good [file join [temporaryDirectory] none.sp]] $logs}] \
        [catch {measure::run_ngspice_together test [list $good] $logs}]
} -cleanup {
    file delete {*}$logs
} -result {1 1 1 1}

test run-pairs-known {three decks run two at a time, and each leaves its own log} -body {
    set runs {}
    foreach name {pair_a pair_b pair_c} value {1 2 3} {
        set deck [makeFile "$name\nv1 a 0 $value\nr1 a 0 1k\n.control\nop\necho va = \$&v(a)\n.endc\n.end" $name.sp]
        lappend runs [list $deck [file join [temporaryDirectory] $name.log]]
    }
    measure::run_pairs test $runs
    lmap run $runs {
        set handle [open [lindex $run 1] r]
        regexp -line {^va = (\S+)} [read $handle] -> value
        close $handle
        expr {round($value)}
    }
} -cleanup {
    foreach run $runs { file delete [lindex $run 1] }
} -result {1 2 3}

test run-pairs-garbled {a broken deck in the second pair fails} -body {
    set good [makeFile "good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end" pair_good.sp]
    set broken [makeFile "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nonode)\n.endc\n.end" pair_broken.sp]
    set log [file join [temporaryDirectory] pair.log]
    catch {measure::run_pairs test [list [list $good $log.1] [list $good $log.2] [list $broken $log.3]]}
} -cleanup {
    file delete $log.1 $log.2 $log.3
} -result 1

# Build a ready line that rises at 2 us, falls at 5 us and rises at 8 us
proc ready_record {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i*10e-9}]
        lappend times $t
        lappend values [expr {($t > 2e-6 && $t < 5e-6) || $t > 8e-6 ? 1.8 : 0.0}]
    }
    list $times $values
}

test rise-after-known {the rise after a time is the second one, not the first} -body {
    lassign [ready_record] times values
    list [near [measure::rise_after $times $values 0.9 0] 2.01e-6 1e-12] [near [measure::rise_after $times $values 0.9 5e-6] 8.01e-6 1e-12]
} -result {1 1}

test rise-after-none {a level that is never crossed after the time fails} -body {
    lassign [ready_record] times values
    list [catch {measure::rise_after $times $values 0.9 9e-6}] [catch {measure::rise_after $times $values 2.0 0}]
} -result {1 1}

# Build two held steps at 4 us: a record of a, a reference of b, on 0.3 and 0.6 V
proc held_record {a b} {
    set times {}
    set out {}
    set reference {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i*10e-9}]
        lappend times $t
        lappend out [expr {$t > 4.26e-6 ? 0.3 + $a : 0.3}]
        lappend reference [expr {$t > 4.26e-6 ? 0.6 + $b : 0.6}]
    }
    list $times $out $reference
}

test held-known {a step of 0.45 V against 0.5 V is 10 percent low} -body {
    lassign [held_record 0.45 0.5] times out reference
    lassign [measure::held_error $times $out $reference 4e-6] step reference_step error
    list [near $step 0.45 1e-9] [near $reference_step 0.5 1e-9] [near $error -10.0 1e-6]
} -result {1 1 1}

test held-order {swapped records give the opposite sign and the other scale} -body {
    lassign [held_record 0.5 0.45] times out reference
    near [lindex [measure::held_error $times $out $reference 4e-6] 2] [expr {100.0*0.05/0.45}] 1e-6
} -result 1

test held-garbled {a reference with no step, or a record that ends too early, fails} -body {
    lassign [held_record 0.45 0.0] times out reference
    set one [catch {measure::held_error $times $out $reference 4e-6}]
    lassign [held_record 0.45 0.5] times out reference
    list $one [catch {measure::held_error $times $out $reference 5.5e-6}]
} -result {1 1}

test held-step-known {a 0.45 V step held from 0.4 to 0.6 us after the event reads 0.45 V over its tracked level} -body {
    lassign [held_record 0.45 -0.2] times out reference
    list [near [measure::held_step $times $out 4e-6 0.4e-6 0.6e-6] 0.45 1e-9] [near [measure::held_step $times $reference 4e-6 0.4e-6 0.6e-6] -0.2 1e-9]
} -result {1 1}

test held-step-window {a window that still includes the edge reads less than the step} -body {
    lassign [held_record 0.45 0.5] times out reference
    expr {[measure::held_step $times $out 4e-6 0.2e-6 0.6e-6] < 0.45}
} -result 1

test held-step-garbled {an empty window, a record that starts too late or ends too early fails} -body {
    lassign [held_record 0.45 0.5] times out reference
    list [catch {measure::held_step $times $out 4e-6 0.6e-6 0.4e-6}] [catch {measure::held_step $times $out 0.3e-6 0.4e-6 0.6e-6}] [catch {measure::held_step $times $out 4e-6 0.4e-6 2.5e-6}]
} -result {1 1 1}

test inl-over-range-known {one point 1 mV off a line of 1 mV per fC over 0 to 100 fC reads 0.8% of its full scale} -body {
    lassign [measure::inl_over_range {0 25 50 75 100} {0.300 0.325 0.351 0.375 0.400}] percent slope full_scale
    list [near $percent 0.8 1e-9] [near $slope 0.001 1e-9] [near $full_scale 0.1 1e-9]
} -result {1 1 1}

test inl-over-range-order {a falling output and inputs in another order give the same figure} -body {
    set one [lindex [measure::inl_over_range {0 25 50 75 100} {0.400 0.375 0.349 0.325 0.300}] 0]
    lassign [measure::inl_over_range {100 0 50 25 75} {0.300 0.400 0.349 0.375 0.325}] two slope full_scale
    list [near $one 0.8 1e-9] [near $two 0.8 1e-9] [expr {$slope < 0}] [near $full_scale 0.1 1e-9]
} -result {1 1 1 1}

test inl-over-range-garbled {a flat output, too few points or a value that is not a number fails} -body {
    list [catch {measure::inl_over_range {0 50 100} {0.3 0.3 0.3}}] [catch {measure::inl_over_range {0 100} {0.3 0.4}}] [catch {measure::inl_over_range {0 50 100} {0.3 x 0.4}}]
} -result {1 1 1}

test write-deck-known {every key of the map is replaced in the written deck} -setup {
    set folder [file join [tcltest::temporaryDirectory] write_deck]
    file mkdir $folder
    set handle [open [file join $folder template.sp] w]
    puts $handle "* deck\n.include @HEADER@\ntran 2n @STOP@"
    close $handle
} -body {
    set deck [measure::write_deck bench [file join $folder template.sp] [file join $folder deck.sp] {@HEADER@ h.spice @STOP@ 5.7u}]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    string trim $text
} -cleanup {
    file delete -force $folder
} -result "* deck\n.include h.spice\ntran 2n 5.7u"

test write-deck-garbled {a placeholder left in the deck, or a missing template, fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] write_deck]
    file mkdir $folder
    set handle [open [file join $folder template.sp] w]
    puts $handle "tran 2n @STOP@ @DATA@"
    close $handle
} -body {
    list [catch {measure::write_deck bench [file join $folder template.sp] [file join $folder deck.sp] {@STOP@ 5.7u}} message] [string match "*@DATA@*" $message] [catch {measure::write_deck bench [file join $folder none.sp] [file join $folder deck.sp] {}}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

# Build a 0.5 V pulse from 1 us as a reference, and a copy with two errors
proc tracking_record {first second} {
    set times {}
    set out {}
    set reference {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i*10e-9}]
        set v [expr {$t >= 1e-6 && $t < 2e-6 ? 1.0 : 0.5}]
        lappend times $t
        lappend reference $v
        if {abs($t - 3e-6) < 1e-12} { set v [expr {$v + $first}] }
        if {abs($t - 6e-6) < 1e-12} { set v [expr {$v + $second}] }
        lappend out $v
    }
    list $times $out $reference
}

test tracking-known {a 5 mV error on a 0.5 V pulse is 1 percent} -body {
    lassign [tracking_record 0.005 0.0] times out reference
    lassign [measure::tracking_error $times $out $reference 0.5e-6 9e-6] full_scale percent
    list [near $full_scale 0.5 1e-9] [near $percent 1.0 1e-9]
} -result {1 1}

test tracking-order {the worst of a rise and a dip, in both orders} -body {
    lassign [tracking_record 0.005 -0.0075] times out reference
    set first [lindex [measure::tracking_error $times $out $reference 0.5e-6 9e-6] 1]
    lassign [tracking_record -0.0075 0.005] times out reference
    set second [lindex [measure::tracking_error $times $out $reference 0.5e-6 9e-6] 1]
    list [near $first 1.5 1e-9] [near $second 1.5 1e-9]
} -result {1 1}

test tracking-garbled {a reference with no pulse, or a window past the record, fails} -body {
    lassign [tracking_record 0.005 0.0] times out reference
    list [catch {measure::tracking_error $times $out $reference 2.5e-6 9e-6}] [catch {measure::tracking_error $times $out $reference 0.5e-6 12e-6}]
} -result {1 1}

cleanupTests
