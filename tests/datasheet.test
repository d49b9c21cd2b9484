# Tests of the datasheet tables
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools datasheet.tcl]
cd $root
set run tests/cases/runs/sheet

test spread-order {the least and the greatest are found whichever order the corners come in} -body {
    list [sheet::spread {{tt 264} {ss_cold 281} {ff_hot 217}}] [sheet::spread {{ff_hot 217} {ss_cold 281} {tt 264}}]
} -result {{{ff_hot 217} {ss_cold 281}} {{ff_hot 217} {ss_cold 281}}}

test spread-negative {negative values are ordered by sign, not by size} -body {
    sheet::spread {{tt -0.0879} {ss_cold 0.04} {ff_hot -0.5}}
} -result {{ff_hot -0.5} {ss_cold 0.04}}

test spread-garbled {an empty list or a value that is not a number fails} -body {
    list [catch {sheet::spread {}}] [catch {sheet::spread {{tt nan} {ss_cold 1}}}] [catch {sheet::spread {{tt {}}}}]
} -result {1 1 1}

test number-digits {four significant digits at most, never an exponent} -body {
    lmap value {1730.48 4.82034 0.0430334 264 -0.0879082 1.0 6.8e-05} {sheet::number $value}
} -result {1730 4.82 0.04303 264 -0.08791 1 0.000068}

test cell-kinds {a plain value, mismatch samples and an extra condition each give their own cell} -body {
    set entries {{tt 1.5 x s} {ss_cold 1.2 x s} {ff_hot 0.9 x s}}
    set samples {{{tt sample 1} 0.47 x s} {{tt sample 2} 0.94 x s} {{tt sample 3} 0.18 x s}}
    list [sheet::corner_cell $entries ss_cold] [sheet::corner_cell $samples tt] [sheet::corner_cell {{{tt temp=85} 0.0804894 x s}} tt] [sheet::corner_cell $entries nokit]
} -result {1.2 {0.18 to 0.94 (3 samples)} {0.08049 (temp=85)} {}}

test cell-twice {two plain values at one corner fail} -body {
    sheet::corner_cell {{tt 1.5 x s} {tt 1.6 x s}} tt
} -returnCodes error -result {sheet: two values at tt}

test values-known {the values are read by row and corner} -body {
    set values [sheet::read_values $run/spec/values.csv]
    list [dict size $values] [lmap entry [dict get $values gain] {lrange $entry 0 1}]
} -result {3 {{tt 4.82034} {ss_cold 4.15923} {ff_hot 4.53947}}}

test values-garbled {a missing file, a wrong header, a short line or a value that is not a number fails} -body {
    set path [makeFile "row,where,value,unit\ngain,tt,4.8,mV/fC" values_header.csv]
    set short [makeFile "row,where,value,unit,netlist\ngain,tt,4.8" values_short.csv]
    set garbled [makeFile "row,where,value,unit,netlist\ngain,tt,nan,mV/fC,schematic" values_nan.csv]
    list [catch {sheet::read_values tests/cases/nokit.csv}] [catch {sheet::read_values $path}] [catch {sheet::read_values $short}] [catch {sheet::read_values $garbled} message] $message
} -result {1 1 1 1 {sheet: value of gain at tt is not a number: 'nan'}}

test table-known {the table is read by its row text} -body {
    set table [sheet::read_table $run/spec/table.md]
    list [dict size $table] [dict get $table gain_typical]
} -result {4 {{at least 4.5} 4.8203 mV/fC tt {met on the schematic}}}

test table-garbled {a line with a missing cell fails} -body {
    set path [makeFile "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| gain | at least 4 | 4.1 | mV/fC | tt | 4.1 |" table_short.md]
    sheet::read_table $path
} -returnCodes error -match glob -result {sheet: unparsed line in *}

test figure-known {a bench figure is read from the corner's own logs} -body {
    list [sheet::bench_figure $run event ss_cold peak_ns] [sheet::bench_figure $run event ff_hot si_peak_ns]
} -result {281 175}

test figure-missing {a figure printed nowhere, or twice, fails} -body {
    list [catch {sheet::bench_figure $run event ff_hot gain_ratio} one] [catch {sheet::bench_figure $run event ss_cold gain_ratio} two] $one
} -result [list 1 1 "sheet: event at ff_hot printed gain_ratio 0 times in $run/spec/event/ff_hot"]

test rows-measured {every measured row gets a value at each corner it is judged at, with its mark} -body {
    lassign [sheet::characteristics tests/cases/sheet_config.toml $run tests/cases/sheet_pending] measured open
    list $measured $open
} -result {{{gain 4.82 4.159 4.539 {at least 4} mV/fC {extracted deconv} met} {gain_typical 4.82 {not judged} {not judged} {at least 4.5} mV/fC {extracted deconv} met} {ratio 1.534 1.602 1.351 {no limit} none {extracted deconv} {measured (stretch)}}} {{model model.error_pct {}}}}

test rows-conditions {each row is defined by its about text and the reason for fewer corners} -body {
    lassign [sheet::characteristics tests/cases/sheet_config.toml $run tests/cases/sheet_pending] measured open definitions
    lrange $definitions 0 1
} -result {{gain ``event.gain_mv_fc`` {held step per charge}} {gain_typical ``event.gain_mv_fc`` {typical target}}}

test conditions-notes {a figure's note follows the about text and comes before the reason, and a row without a note keeps its own text} -body {
    set notes {power.pd_ua {with clk stopped} inl_gas.inl_pct {least-squares line}}
    list [sheet::conditions {name pd figure power.pd_ua about {} reason {at typical}} $notes] \
        [sheet::conditions {name inl figure inl_gas.inl_pct about {0 to 100 fC} reason {}} $notes] \
        [sheet::conditions {name inl_low figure inl_gas.inl_pct about {0 to 100 fC} reason {the crossing}} $notes] \
        [sheet::conditions {name gain figure event.gain_mv_fc about {held step} reason {}} $notes]
} -result {{with clk stopped (at typical)} {0 to 100 fC; least-squares line} {0 to 100 fC; least-squares line (the crossing)} {held step}}

test conditions-empty {a row with neither about nor reason fails, even with no note} -body {
    sheet::conditions {name pd figure event.gain_mv_fc about {} reason {}} {power.pd_ua {with clk stopped}}
} -returnCodes error -result {sheet: row pd has neither about nor reason}

test rows-not-pending {a row with no figure that is not pending fails} -body {
    set pending [makeFile "flow  the flow is not built yet" pending_short]
    sheet::characteristics tests/cases/sheet_config.toml $run $pending
} -returnCodes error -result "sheet: row model has no figure in $run and is not pending"

test rows-corner-missing {a row judged at every corner with a corner missing fails} -body {
    set folder [makeDirectory runs_short]
    file mkdir $folder/spec
    file copy -force $run/spec/table.md $run/spec/event $folder/spec
    set handle [open $folder/spec/values.csv w]
    puts $handle "row,where,value,unit,netlist\ngain,tt,4.82,mV/fC,schematic\ngain,ff_hot,4.54,mV/fC,schematic\ngain_typical,tt,4.82,mV/fC,schematic\nratio,tt,1.5,,schematic\nratio,ss_cold,1.6,,schematic\nratio,ff_hot,1.3,,schematic"
    close $handle
    sheet::characteristics tests/cases/sheet_config.toml $folder tests/cases/sheet_pending
} -returnCodes error -result {sheet: row gain has no value at ss_cold}

test breakdown-known {the blocks of a printed breakdown are read with the totals} -body {
    lassign [sheet::read_breakdown tests/cases/noise_breakdown.txt] total enc_e enc_fast corner blocks
    list $total $enc_e $enc_fast $corner [llength $blocks] [lindex $blocks 1]
} -result {1000 1300 520 tt 4 {shaper 480 624 250}}

test breakdown-garbled {a breakdown without its total or with an unread block line fails} -body {
    set no_total [makeFile "block uV event_e delta_e\ncsa 800 1040 416" breakdown_total.txt]
    set garbled [makeFile "total 1000 uV at out, enc_e 1300 e-, enc_fast_e 520 e- (tt)\nblock                               uV   event_e   delta_e\ncsa 800 n/a 416\ndevice" breakdown_garbled.txt]
    list [catch {sheet::read_breakdown $no_total}] [catch {sheet::read_breakdown $garbled} message] $message
} -match glob -result {1 1 {sheet: unparsed line in *}}

test splice-known {the text between the markers is replaced, and nothing else} -body {
    sheet::splice "head\n.. generated run begin\n\nold\n\n.. generated run end\ntail" run "new"
} -result "head\n.. generated run begin\n\nnew\n\n.. generated run end\ntail"

test splice-missing {a document without the markers, or with them twice, fails} -body {
    set twice ".. generated run begin\n.. generated run end\n.. generated run begin\n.. generated run end"
    list [catch {sheet::splice "head\ntail" run new}] [catch {sheet::splice $twice run new}]
} -result {1 1}

test inputs-known {a tracked input with its own digest passes, and an untracked one is left out} -body {
    set digest [sha2::sha256 -hex -filename benches/noise.sp]
    sheet::check_inputs $root [list benches/noise.sp $digest build/xschem/nokit.spice 00]
} -result 1

test inputs-changed {a tracked input whose digest differs fails, as does a report with no tracked input} -body {
    list [catch {sheet::check_inputs $root {benches/noise.sp 00}} message] $message [catch {sheet::check_inputs $root {build/xschem/nokit.spice 00}}]
} -result {1 {sheet: benches/noise.sp has changed since the run} 1}

test table-empty-cell {a table with an empty cell fails rather than print a blank} -body {
    sheet::list_table Rows {Row tt} {{enc {}}}
} -returnCodes error -result {sheet: an empty cell in the table 'Rows'}

cleanupTests
