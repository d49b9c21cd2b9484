# Supply power of the channel and its sequencer
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib cosim.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]

# Run the channel with the sequencer in Icarus, then the gates alone as transistors
set image [cosim::compile $root $run_dir]
puts "power: compiled the sequencer's gates into $image"
set logs {}
foreach name {power power_gates} {
    set deck [measure::write_deck cosim [file join $root benches $name.sp] [file join $run_dir $name.sp] $map]
    puts "power: running $name"
    flush stdout
    set start [clock seconds]
    lappend logs [cosim::run power $deck [file join $run_dir $name.log] 1200 [list $image]]
    puts "power: $name took [expr {[clock seconds] - $start}] s"
}
lassign $logs channel gates

# Read both runs' currents, drawn from the supply as negative values
foreach part {channel gates} {
    foreach window {active early down} {
        set current($part,$window) [cosim::value power [set $part] ${part}_${window}_current]
    }
    set ready($part) [cosim::value power [set $part] ${part}_ready_at]
}
set supply [cosim::value power $channel channel_supply]

# Check that both runs saw the same wake-up
if {abs($ready(channel) - $ready(gates)) > 20e-9} {
    error "power: ready rose at $ready(channel) s in the channel and $ready(gates) s in the gates alone"
}

# Add the sequencer's current to the channel's
foreach window {active early down} {
    set total($window) [expr {$current(channel,$window) + $current(gates,$window)}]
}
measure::figure logic_active_uw [expr {-1e6*$current(gates,active)*$supply}]
measure::figure logic_pd_na [expr {-1e9*$current(gates,down)}]
measure::figure active_mw [expr {-1e3*$total(active)*$supply}]
measure::figure pd_ua [expr {-1e6*$total(down)}]
measure::figure pd_drift_na [expr {1e9*($total(down) - $total(early))}]
