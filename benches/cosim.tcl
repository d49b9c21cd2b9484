# Channel benches with the sequencer in Icarus
source [file join [file dirname [info script]] lib cosim.tcl]

set bench [lindex $argv 0]
set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root]

# Decks of each bench and its measurement
switch -- $bench {
    wake {
        set decks {wake}
        set post [list benches/post/wake.tcl gas]
    }
    wake_si {
        set decks {wake_si}
        set post [list benches/post/wake.tcl si]
    }
    range {
        set decks {range_gas range_si}
        set post [list benches/post/range.tcl]
    }
    default {
        error "cosim: no bench '$bench'"
    }
}

# Compile the gates, then run each deck
set image [cosim::compile $root $run_dir]
puts "$bench: compiled the sequencer's gates into $image"
foreach name $decks {
    set deck [measure::write_deck cosim [file join $root benches $name.sp] [file join $run_dir $name.sp] $map]
    puts "$bench: running $name"
    flush stdout
    set start [clock seconds]
    cosim::run $bench $deck [file join $run_dir $name.log] 1200 [list $image]
    puts "$bench: $name took [expr {[clock seconds] - $start}] s"
}

# Measure
puts "$bench: measuring"
flush stdout
exec tclsh {*}$post >@ stdout 2>@ stderr
