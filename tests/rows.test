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

test rows-include {rows are read through the include, with stretch and corners} -body {
    set rows [rows::spec_rows tests/cases/rows_config.toml]
    list [dict get $rows own_row] [dict get $rows enc] [dict get $rows enc_stretch] [dict get $rows power] [dict exists $rows tt]
} -result {{0 {}} {0 {}} {1 {}} {0 tt} 0}

test gates-corner {a row gates only at its corners, and a stretch row never} -body {
    set rows [rows::spec_rows tests/cases/rows_config.toml]
    list [rows::gates $rows power tt] [rows::gates $rows power ss_cold] [rows::gates $rows enc ss_cold] [rows::gates $rows enc_stretch tt] [rows::gates $rows unknown tt]
} -result {1 0 1 0 1}

test rows-missing {a missing configuration fails} -body {
    rows::spec_rows tests/cases/nokit.toml
} -returnCodes error -match glob -result {*no such file*}

test listed-exact {a row is listed by its full key and not by another design's} -body {
    set keys {laidecon:spec:enc deconv:spec:baseline model}
    list [rows::listed laidecon enc $keys] [rows::listed laidecon baseline $keys] [rows::listed deconv baseline $keys]
} -result {1 0 1}

test listed-glob {a key with a star covers the rows it matches} -body {
    set keys {laidecon:spec:wake_*}
    list [rows::listed laidecon wake_si $keys] [rows::listed laidecon enc $keys]
} -result {1 0}

test entries-include {every entry with its figure and words, the included limits first} -body {
    set entries [rows::spec_entries tests/cases/rows_config.toml]
    list [dict keys $entries] [dict get $entries own_row figure] [dict get $entries power reason] \
        [dict get $entries enc about] [dict get $entries power corners]
} -result {{enc enc_stretch power own_row} bench.figure {stated at typical} {} tt}

test mark-netlist {a netlist with a Magic extraction is marked extracted with its cell, one without is schematic} -body {
    set runs tests/cases/runs/marks/spec
    list [rows::netlist_mark $runs/event/tt/cells.spice] [rows::netlist_mark $runs/event/ss_cold/cells.spice]
} -result {{extracted deconv} schematic}

test mark-run {a run is marked by its own folder's netlist, the model bench as model} -body {
    set runs tests/cases/runs/marks
    list [rows::run_mark $runs event tt] [rows::run_mark $runs event ss_cold] [rows::run_mark $runs noise tt] [rows::run_mark $runs model tt] [rows::run_mark $runs sequencer tt] [rows::run_mark $runs power tt]
} -result {{extracted deconv} schematic {extracted deconv} model logic {extracted deconv}}

test mark-cells {a run with two extracted cells names both, in order} -body {
    rows::run_mark tests/cases/runs/marks stability tt
} -result {extracted csa, shaper}

test mark-samples-disagree {mismatch samples that simulated different netlists fail} -body {
    rows::run_mark tests/cases/runs/marks baseline tt
} -returnCodes error -match glob -result {*different netlists*}

test mark-missing {a run that is missing, or holds no netlist, fails} -body {
    set runs tests/cases/runs/marks
    list [catch {rows::run_mark $runs event ff_hot} one] [catch {rows::run_mark $runs pz tt} two] [catch {rows::netlist_mark $runs/nokit.spice}] $one $two
} -result {1 1 1 {rows: no run of event at ff_hot in tests/cases/runs/marks} {rows: the run of pz at tt holds no netlist (tests/cases/runs/marks/spec/pz/tt/cells.spice)}}

test mark-garbled {a netlist with cells but no subcircuit, or without its title, fails} -body {
    set runs tests/cases/runs/marks/spec
    list [catch {rows::netlist_mark $runs/bypass/tt/cells.spice} one] [catch {rows::netlist_mark $runs/inl_gas/tt/cells.spice} two] $one $two
} -match glob -result {1 1 {*holds no subcircuit} {*does not begin as a run's netlist}}

test parse-unmeasured {a row whose runs gave no value is read as not measured} -body {
    rows::parse "row range_to_si, not measured: 1 of 1 runs gave no value: at tt, the command of bench range exited with 1\nrow wake, met on the schematic: 15.26 us (at most 25) at tt"
} -result {{range_to_si {not measured} {1 of 1 runs gave no value: at tt, the command of bench range exited with 1}} {wake met {15.26 us (at most 25) at tt}}}

test bench-of {a row's bench comes from its figure, an unknown row has none} -body {
    set entries [rows::spec_entries tests/cases/rows_config.toml]
    list [rows::bench_of $entries own_row] [rows::bench_of $entries unknown]
} -result {bench {}}

test silent-benches {a bench that printed no figure line is silent, a failure line is no figure} -body {
    set output "wake tt: ready_us=15.26, baseline_pct=0.0158\npower tt_temp_85: active_mw=0.79\nrange tt: the command of bench range exited with 1: no output\nrow wake, met: 15.26 us (at most 25) at tt"
    list [rows::silent_benches $output {wake power range}] [rows::silent_benches $output {power wake}] [rows::silent_benches "" {wake}]
} -result {range {} wake}

test sampled-benches {a bench is sampled at its row's corners, or at tt when the row names none} -body {
    set entries [rows::spec_entries tests/cases/rows_samples.toml]
    list [dict get $entries baseline_mismatch samples] [dict get $entries baseline samples] \
        [rows::sampled_benches $entries {event baseline offset gain} tt] \
        [rows::sampled_benches $entries {event baseline offset gain} ss_cold] \
        [rows::sampled_benches $entries {event offset} tt] [rows::sampled_benches $entries {baseline} ff_hot]
} -result {30 0 {baseline gain} offset {} {}}

test task-share {a sampled run gets half the jobs or what is free, any other run one for itself and each condition} -body {
    list [rows::task_share 8 8 1 0] [rows::task_share 8 3 1 0] [rows::task_share 8 8 0 0] [rows::task_share 2 2 1 0] \
        [rows::task_share 1 1 1 0] [rows::task_share 9 9 1 0] [rows::task_share 8 8 0 1] [rows::task_share 8 1 0 2]
} -result {4 3 1 1 1 4 2 1}

test task-share-garbled {no jobs, no free job, a flag that is not 0 or 1 or a negative count fail} -body {
    list [catch {rows::task_share 0 1 0 0}] [catch {rows::task_share 8 0 1 0}] [catch {rows::task_share eight 1 0 0}] \
        [catch {rows::task_share 8 8 yes 0}] [catch {rows::task_share 8 8 0 -1}]
} -result {1 1 1 1 1}

test bench-conditions {a bench's conditions come from its rows' at tables, counted by combination} -body {
    set entries [rows::spec_entries tests/cases/rows_samples.toml]
    list [rows::bench_conditions $entries offset] [rows::bench_conditions $entries event] [rows::bench_conditions $entries gain]
} -result {2 0 2}

test child-seconds {the children's user and system times add up, the shell's own line is not counted} -body {
    rows::child_seconds "row x, met\n0m0.010s 0m0.020s\n1m30.500s 0m2.250s\n"
} -result 92.75

test child-seconds-garbled {output without the two lines of times, or with a garbled one, fails} -body {
    list [catch {rows::child_seconds "row x, met"}] [catch {rows::child_seconds "0m0.010s 0m0.020s\n1m30.5 0m2.250s"}] [catch {rows::child_seconds ""}]
} -result {1 1 1}

cleanupTests
