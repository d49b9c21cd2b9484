# Tests of the sequencer co-simulation helpers
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib cosim.tcl]

# Make a project folder with the wrapper and a stand-in for the routed netlist
# The stand-in raises ready two clock edges after en, through one kit cell.
proc fake_root {name netlist} {
    global root
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir [file join $folder benches include] [file join $folder build flow results sky130hd sequencer base]
    file copy [file join $root benches include sequencer_cosim.v] [file join $folder benches include]
    set handle [open [file join $folder build flow results sky130hd sequencer base 6_final.v] w]
    puts $handle $netlist
    close $handle
    return $folder
}

set stand_in {module sequencer (bias_en, clamp, clk, en, range, range_q, ready, reset);
 output bias_en; output clamp; input clk; input en; input range; output range_q; output ready; output reset;
 reg [1:0] count;
 always @(posedge clk or negedge en) if (!en) count <= 2'd0; else if (count != 2'd2) count <= count + 2'd1;
 sky130_fd_sc_hd__inv_1 invert (.A(en), .Y(reset));
 assign bias_en = en; assign clamp = reset; assign range_q = range; assign ready = count == 2'd2;
endmodule}

set deck {* d_cosim test
vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)
ven en 0 pwl(0 0 1u 0 1.001u 1.8)
ain [clk en 0] [clk_d en_d range_d] input
.model input adc_bridge in_low=0.9 in_high=0.9
aseq [clk_d en_d range_d] [bias_d reset_d clamp_d range_q_d ready_d] gates
.model gates d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
aout [reset_d ready_d] [reset ready] output
.model output dac_bridge out_low=0 out_high=1.8
rreset reset 0 1meg
rready ready 0 1meg
.control
set num_threads=1
tran 10n 2u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran reset_at when v(reset)=0.9 fall=1
echo "ready_rise = $&ready_at"
echo "reset_fall = $&reset_at"
.endc
.end}

test compile-run {the gates compile into the run folder and d_cosim runs them in time} -body {
    set folder [fake_root cosim_good $stand_in]
    set image [cosim::compile $folder $folder]
    set handle [open [file join $folder test.sp] w]
    puts $handle $deck
    close $handle
    puts "cosim.test: running ngspice with d_cosim"
    set text [cosim::run test [file join $folder test.sp] [file join $folder test.log] 60 [list $image]]
    set ready [cosim::value test $text ready_rise]
    set reset [cosim::value test $text reset_fall]
    # en crosses at 1.0005 us; ready follows the edges at 1.05 and 1.15 us
    list [file tail $image] [expr {abs($reset - 1.0035e-6) < 2e-9}] [expr {$ready > 1.15e-6 && $ready < 1.16e-6}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_good]
} -result {sequencer.vvp 1 1}

test compile-garbled {a netlist that does not compile fails and leaves no image} -body {
    set folder [fake_root cosim_bad "module sequencer (clk); input clk; nonsense here; endmodule"]
    set image [file join $folder sequencer.vvp]
    close [open $image w]
    list [catch {cosim::compile $folder $folder} message] [file exists $image] [string match "cosim: the sequencer's gates did not compile*" $message]
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_bad]
} -result {1 0 1}

test compile-missing {a missing routed netlist fails} -body {
    set folder [fake_root cosim_missing ""]
    file delete [file join $folder build flow results sky130hd sequencer base 6_final.v]
    list [catch {cosim::compile $folder $folder} message] [string match "cosim: no file*6_final.v'" $message]
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_missing]
} -result {1 1}

test run-missing {a missing image fails before ngspice starts, since ngspice would wait for ever} -body {
    set folder [file join [temporaryDirectory] cosim_run]
    file mkdir $folder
    set handle [open [file join $folder test.sp] w]
    puts $handle $deck
    close $handle
    set begun [clock seconds]
    list [catch {cosim::run test [file join $folder test.sp] [file join $folder test.log] 60 [list [file join $folder sequencer.vvp]]} message] \
        [string match "test: no file*sequencer.vvp*" $message] [expr {[clock seconds] - $begun < 5}] [file exists [file join $folder test.log]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_run]
} -result {1 1 1 0}

test run-time-limit {a run over its time limit fails} -body {
    set folder [file join [temporaryDirectory] cosim_slow]
    file mkdir $folder
    set handle [open [file join $folder slow.sp] w]
    puts $handle "* slow deck\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end"
    close $handle
    list [catch {cosim::run test [file join $folder slow.sp] [file join $folder slow.log] 2} message] $message
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_slow]
} -result {1 {test: ngspice ran over 2 s on slow.sp}}

test run-error {an error in the log, such as a failed measure, fails} -body {
    set folder [file join [temporaryDirectory] cosim_error]
    file mkdir $folder
    set handle [open [file join $folder error.sp] w]
    puts $handle "* failing measure\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran never when v(a)=2 rise=1\n.endc\n.end"
    close $handle
    list [catch {cosim::run test [file join $folder error.sp] [file join $folder error.log] 60} message] [string match "test: ngspice reported on error.sp: Error*" $message]
} -cleanup {
    file delete -force [file join [temporaryDirectory] cosim_error]
} -result {1 1}

test value-garbled {a name that is missing or not a number fails} -body {
    set text "active = -4.3e-4\nempty = \nword = nan"
    list [cosim::value test $text active] [catch {cosim::value test $text empty}] [catch {cosim::value test $text word}] [catch {cosim::value test $text none}]
} -result {-4.3e-4 1 1 1}

cleanupTests
