# Tests of ENC against detector capacitance
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools enc_cdet.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set deck {* laidecon noise, gas range, track mode
xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector in 0 gas_detector q=50f start=4u
.subckt gas_charge det vss q=50f start=1u
.ends
xfast in_fast out_fast hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core
xdetector_fast in_fast 0 fast_detector q=20f start=4u
.control
echo "out_noise_uv = $&out_noise_uv"
let enc_e = noise2.noise_total*electrons/(top - base)
let enc_fast_e = noise2.noise_total*electrons_fast/(top_fast - base_fast)
let peak_mv = 1e3*(top - base)
.endc}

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
