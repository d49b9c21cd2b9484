#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# Take the folder, $SIGNOFF_DIR by default
# With --read, the figures are read again from a finished run in it.
read_only=0
if [ "${1:-}" = "--read" ]; then
    read_only=1
    shift
fi
work="${1:-${SIGNOFF_DIR:?give the flow a folder}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
results="$work/results/sky130hd/sequencer/base"
logs="$work/logs/sky130hd/sequencer/base"
reports="$work/reports/sky130hd/sequencer/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

fail() {
    echo "flow: $*" >&2
    exit 1
}

if [ "$read_only" -eq 0 ]; then
    # Run synthesis to the final report
    # The flow's own LVS target is left out, because it fails as installed.
    # The flow runs inside the work folder, because extraction leaves a
    # scratch file in the current one.
    echo "flow: running the stock flow in $work"
    start=$(date +%s)
    if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "the flow failed, see $work/flow.log"
    fi
    echo "flow: finished in $(( $(date +%s) - start )) s"
    for file in 6_final.odb 6_final.spef 6_final.v; do
        [ -s "$results/$file" ] || fail "no $file in $results"
    done

    # Time the routed design one corner at a time
    # Each corner is loaded alone so that no clock latency mixes the two.
    for corner in slow fast; do
        case $corner in
            slow) liberty="$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
            fast) liberty="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
        esac
        log="$work/timing_$corner.log"
        cat > "$work/timing_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "result setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "result hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "result slew [sta::max_slew_violation_count]"
puts "result capacitance [sta::max_capacitance_violation_count]"
puts "result fanout [sta::max_fanout_violation_count]"
TCL
        openroad -no_init -exit -threads 1 "$work/timing_$corner.tcl" > "$log" 2>&1 \
            || fail "timing at the $corner corner failed, see $log"
    done

    # Run the sequencer's testbench on the routed gate netlist, with the
    # kit's functional cell models at a unit delay per cell; the outputs get
    # 10 ns (a tenth of a clock period) to settle after each edge
    cells_v="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    log="$work/gate_tb.log"
    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -P sequencer_tb.SETTLE_NS=10 -s sequencer_tb \
            -o "$work/gate_tb.vvp" "$results/6_final.v" "$root/benches/sequencer_tb.sv" \
            "$cells_v/primitives.v" "$cells_v/sky130_fd_sc_hd.v" > "$log" 2>&1; then
        fail "the gate netlist's testbench did not compile, see $log"
    fi
    vvp -n "$work/gate_tb.vvp" >> "$log" 2>&1 || fail "the gate netlist's testbench failed to run, see $log"
fi

# Read the gate netlist's testbench failures
[ -f "$work/gate_tb.log" ] || fail "no log of the gate netlist's testbench"
gate_failures=$(grep -oE '^failures = [0-9]+$' "$work/gate_tb.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[ -n "$gate_failures" ] || fail "no failure count in the gate netlist's testbench log"
grep '^FAIL' "$work/gate_tb.log" | head -n 20 || true
echo "flow: gate netlist testbench, $gate_failures failures"

# Count the cells, fill and taps aside
[ -f "$logs/6_report.log" ] || fail "no final report log"
cells=$(awk '/^Cell type report:/ { n = 1 } n && /^ *(Fill|Tap) cell / { physical += $3 }
    n && /^ *Total / { total = $2; n = 0 } END { if (total != "") print total - physical }' "$logs/6_report.log")
[[ "$cells" =~ ^[0-9]+$ ]] || fail "no cell count in $logs/6_report.log"
echo "flow: $cells cells, fill and taps aside"

# Count the detailed router's violations
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
[ -f "$logs/5_2_route.log" ] || fail "no detailed-route log"
drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
routed=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[ -n "$routed" ] || fail "no violation count in the detailed router's log"
[ "$drc" -eq "$routed" ] || fail "the DRC report lists $drc violations and the router's log $routed"
echo "flow: detailed route, $drc DRC violations"

# Count the antenna violations after the last repair
# The antenna report file stays empty when it is clean, so the count is read
# from the router's log.
antenna=$(grep -oE 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 \
    | grep -oE '[0-9]+ net' | grep -oE '[0-9]+' || true)
[ -n "$antenna" ] || fail "no antenna count in the detailed router's log"
echo "flow: $antenna antenna violations"

# Read the worst slack and the electrical violations of both corners
slack=""
electrical=0
for corner in slow fast; do
    log="$work/timing_$corner.log"
    [ -f "$log" ] || fail "no timing log for the $corner corner"
    if grep -qE '^(\[ERROR|Error)' "$log"; then
        fail "timing at the $corner corner reported an error, see $log"
    fi
    for check in setup hold; do
        value=$(awk -v key="$check" '$1 == "result" && $2 == key { print $3 }' "$log")
        [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at the $corner corner in $log"
        echo "flow: $corner $check slack $value ns"
        if [ -z "$slack" ] || awk -v a="$value" -v b="$slack" 'BEGIN { exit !(a < b) }'; then
            slack=$value
        fi
    done
    for check in slew capacitance fanout; do
        value=$(awk -v key="$check" '$1 == "result" && $2 == key { print $3 }' "$log")
        [[ "$value" =~ ^[0-9]+$ ]] || fail "no max $check count at the $corner corner in $log"
        echo "flow: $corner max $check violations $value"
        electrical=$(( electrical + value ))
    done
done

echo "slack_ns = $slack"
echo "violations = $(( drc + antenna + electrical ))"
echo "gate_failures = $gate_failures"
