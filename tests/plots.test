# Tests of the plot data
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools plots.tcl]
cd $root

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A 250 mV pulse at 5 us on 0.3 V, with a 5 mV step from 8 us on
proc step_pulse {step} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i*10e-9}]
        set v 0.3
        if {$t >= 5e-6} {
            set x [expr {($t - 5e-6)/100e-9}]
            set v [expr {$v + 0.25*($x*$x/2.0)*exp(-$x)/(2.0*exp(-2.0))}]
        }
        if {$t >= 8e-6} {
            set v [expr {$v + $step}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test inl-known {one point 1 mV off a 100 mV line reads 0.83% of full scale against the line it pulls, with its sign} -body {
    set charges {0 25 50 75 100 100}
    set held {0.300 0.325 0.351 0.375 0.400 0.400}
    lassign [plots::inl_points $charges $held] x y
    list $x [near [lindex $y 2] 0.8258 0.001] [near [lindex $y 0] -0.2252 0.001] [expr {[lindex $y 2] > 0}]
} -result {{0.0 25.0 50.0 75.0 100.0 100.0} 1 1 1}

test inl-falling {a falling output keeps the deviation's sign against its own line} -body {
    lassign [plots::inl_points {0 50 100 150 200} {0.9 0.8 0.705 0.6 0.5}] x y
    list [expr {[lindex $y 2] > 0}] [near [lindex $y 2] 1.0 0.001]
} -result {1 1}

test inl-garbled {too few points, unequal lists or a flat output fail} -body {
    list [catch {plots::inl_points {0 100} {0.3 0.4}}] [catch {plots::inl_points {0 50 100} {0.3 0.4}}] [catch {plots::inl_points {0 50 100} {0.3 0.3 0.3}}] [catch {plots::inl_points {0 50 100} {0.3 nan 0.4}}]
} -result {1 1 1 1}

test residual-known {a 5 mV step after a 250 mV peak reads 2% of peak, from the peak on} -body {
    lassign [step_pulse 0.005] times values
    lassign [plots::residual $times $values] x y
    list [near [lindex $x 0] 0 1e-9] [near [lindex $y 0] 100 0.01] [near [lindex $y end] 2.0 0.01]
} -result {1 1 1}

test residual-sign {a step down reads negative} -body {
    lassign [step_pulse -0.005] times values
    lassign [plots::residual $times $values] x y
    near [lindex $y end] -2.0 0.01
} -result 1

test pulse-known {a pulse is shifted to its event in us and to its baseline in mV} -body {
    lassign [step_pulse 0.0] times values
    lassign [plots::pulse $times $values] x y
    list [near [lindex $x 0] -5.0 1e-9] [near [lindex $x 520] 0.2 1e-9] [near [lindex $y 0] 0 1e-9] [near [lindex $y 520] 250 0.01]
} -result {1 1 1 1}

test columns-break {a charge that does not rise starts a new line, and only when breaks are asked for} -body {
    set path [makeFile "" columns_break.dat]
    plots::write_columns $path {{0 50 100 100} {0.1 -0.2 0.1 0.3}} 1
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set other [makeFile "" columns_plain.dat]
    plots::write_columns $other {{0 50 100 100} {0.1 -0.2 0.1 0.3}}
    set handle [open $other r]
    set plain [read $handle]
    close $handle
    list $text $plain
} -result [list "0 0.1\n50 -0.2\n100 0.1\n\n100 0.3\n" "0 0.1\n50 -0.2\n100 0.1\n100 0.3\n"]

test columns-unequal {columns of unequal length fail} -body {
    plots::write_columns [makeFile "" columns.dat] {{1 2 3} {1 2}}
} -returnCodes error -match glob -result {plots: columns of unequal length*}

cleanupTests
