# Sequencer testbench in Icarus
set root [pwd]
set build [file join $root build rtl]
file mkdir $build

# Compile the sequencer with its testbench
puts "sequencer: compiling"
set image [file join $build sequencer_tb.vvp]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
exec iverilog -g2012 -s sequencer_tb -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image [file join $root rtl sequencer.sv] [file join $root benches sequencer_tb.sv] \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] 2>@1

# Run it and pass its failure count on
puts "sequencer: running"
set output [exec vvp -n $image 2>@1]
puts $output
if {![regexp {failures = (\d+)} $output -> failures]} {
    error "sequencer: the testbench printed no failure count"
}
