# Tests of the row summary
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools rows.tcl]
cd $root

set output {noise tt: enc_e=2231.8
row enc, missed on the schematic: 2231.83 e- rms (at most 1200) at tt
row enc_stretch, missed on the schematic: 2231.83 e- rms (at most 800) at tt
row baseline_bypass, measured on the schematic: 7.25 % of peak (no limit) at tt
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off.}

test parse-known {every verdict line is read with its name and verdict} -body {
    lmap row [rows::parse $output] { lrange $row 0 1 }
} -result {{enc missed} {enc_stretch missed} {baseline_bypass measured} {logic_bench met}}

test parse-garbled {lines that are not verdicts give no row} -body {
    rows::parse "row enc missed 2231\nrows enc, met: 1\nenc, missed: 3"
} -result {}

test stretch-include {stretch rows are read through the include} -body {
    rows::stretch_names tests/cases/rows_config.toml
} -result {enc_stretch}

test stretch-missing {a missing configuration fails} -body {
    rows::stretch_names tests/cases/nokit.toml
} -returnCodes error -match glob -result {*no such file*}

test listed-exact {a row is listed by its full key and not by another design's} -body {
    set keys {laidecon:spec:enc deconv:spec:baseline model}
    list [rows::listed laidecon enc $keys] [rows::listed laidecon baseline $keys] [rows::listed deconv baseline $keys]
} -result {1 0 1}

test listed-glob {a key with a star covers the rows it matches} -body {
    set keys {laidecon:spec:wake_*}
    list [rows::listed laidecon wake_si $keys] [rows::listed laidecon enc $keys]
} -result {1 0}

cleanupTests
