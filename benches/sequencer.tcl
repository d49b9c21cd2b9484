# Sequencer testbenches in Icarus
set root [pwd]
set build [file join $root build rtl]
file mkdir $build
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set cell_models [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]

# The channel model takes the parameters that the model bench wrote at tt
set parameters [file join $root model parameters_tt.txt]
if {![file exists $parameters]} {
    error "sequencer: no model parameters at $parameters"
}

# Compile and run each testbench, and add up their failures
set total 0
foreach {bench sources arguments} [list \
        sequencer_tb [list [file join $root benches sequencer_tb.sv]] {} \
        sequencer_model_tb [list [file join $root benches model detector.sv] [file join $root model laidecon_model.sv] \
            [file join $root benches sequencer_model_tb.sv]] \
            [list +model_parameters=$parameters]] {
    puts "sequencer: compiling $bench"
    set image [file join $build $bench.vvp]
    exec iverilog -g2012 -s $bench -o $image [file join $root rtl sequencer.sv] {*}$sources {*}$cell_models 2>@1
    puts "sequencer: running $bench"
    set output [exec vvp -n $image {*}$arguments 2>@1]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            lappend counts $count
            puts "$bench: $count failures"
        } else {
            puts $line
        }
    }
    if {[llength $counts] != 1} {
        error "sequencer: $bench printed [llength $counts] failure counts"
    }
    incr total [lindex $counts 0]
}
puts "failures = $total"
