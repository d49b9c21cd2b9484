# Tests of ENC against detector capacitance
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools enc_cdet.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set deck {* laidecon noise, gas range, track mode
xchannel in out hold bias_en reset clamp range_q vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=4u
.subckt gas_charge det vss q=50f start=1u
.ends
xfast in_fast out_fast hold bias_en reset clamp range_q vdd 0 laidecon_core
xdetector_fast in_fast 0 fast_detector q=20f start=4u
.control
echo "out_noise_uv = $&out_noise_uv"
let enc_e = noise2.noise_total*electrons/(top - base)
let enc_fast_e = noise2.noise_total*electrons_fast/(top_fast - base_fast)
let peak_mv = 1e3*(top - base)
.endc}

test line-known {a line of 300 e- plus 50 e- per pF is found exactly} -body {
    lassign [enc::line_fit {5 10 15 20 25 30} {550 800 1050 1300 1550 1800}] slope intercept worst
    list [near $slope 50 1e-9] [near $intercept 300 1e-9] [near $worst 0 1e-9]
} -result {1 1 1}

test line-scatter {one point 30 e- high moves the line and is the largest deviation} -body {
    lassign [enc::line_fit {5 10 15 20 25 30} {550 800 1080 1300 1550 1800}] slope intercept worst
    list [near $slope [expr {50 - 75/437.5}] 1e-9] [near $intercept 308 1e-9] [near $worst [expr {30 - 8 + 15*75/437.5}] 1e-9]
} -result {1 1 1}

test line-falling {a falling line keeps its sign} -body {
    lassign [enc::line_fit {30 5 20} {100 350 200}] slope intercept
    list [near $slope -10 1e-9] [near $intercept 400 1e-9]
} -result {1 1}

test line-garbled {a value that is not a number, unequal lists or one x value fail} -body {
    list [catch {enc::line_fit {5 10 15} {550 nan 1050}}] [catch {enc::line_fit {5 10 15} {550 800}}] [catch {enc::line_fit {10 10 10} {1 2 3}}] [catch {enc::line_fit {} {}}]
} -result {1 1 1 1}

test figure-known {an echoed figure is read as a number} -body {
    enc::figure "peak_mv = 240.82\nenc_e = 1493.7\n" enc_e
} -result 1493.7

test figure-missing {a missing, garbled or non-positive figure fails} -body {
    list [catch {enc::figure "peak_mv = 240.82" enc_e}] [catch {enc::figure "enc_e = nan" enc_e}] [catch {enc::figure "enc_e = -12" enc_e}] [catch {enc::figure "enc_e = 1e3 e-" enc_e}]
} -result {1 1 1 1}

test patch-deck {the detector gets its own Cdet and the fast channel goes} -body {
    set patched [enc::patch_deck $deck 25]
    list [regexp -line {^cdetector in 0 25p$} $patched] [regexp -line {^xcharge in 0 gas_charge q=50f start=4u$} $patched] [string match *_fast* $patched] [regexp {xdetector in} $patched] [regexp {enc_e =} $patched]
} -result {1 1 0 0 1}

test patch-garbled {a deck without the gas detector line, or without the fast channel, fails} -body {
    list [catch {enc::patch_deck [string map {gas_detector nokit_detector} $deck] 5} one] [catch {enc::patch_deck [regsub -all -line {^.*_fast.*$} $deck {}] 5} two] $one $two
} -result {1 1 {enc: the deck has no gas detector line in the expected form} {enc: the deck has no fast channel to drop}}

cleanupTests
