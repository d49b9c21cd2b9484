# Run benches at several corners side by side and sum up the rows
#
# Usage: tclsh tools/sim_rows.tcl CONFIG PENDING CORNERS BENCHES [OPTIONS]
# Each corner is one signoff sim of every bench, and the corners run side by
# side, no more of them than jobs. OPTIONS go to signoff sim as they are,
# except -j N, the jobs of all corners together (the machine's cores by
# default), and --out DIR, which gets a folder for each corner
# (build/signoff/NAME.rows by default). Each
# row is marked extracted, schematic, logic or model by what its run
# simulated (rows::run_mark). The exit status follows signoff's rule: 0 when
# every missed row stands in PENDING, 1 when a missed row is not listed or a
# bench could not run.
source [file join [file dirname [info script]] rows.tcl]

lassign $argv config pending corners benches sim_options
if {[llength $argv] ni {4 5} || $corners eq "" || $benches eq ""} {
    puts stderr "usage: tclsh tools/sim_rows.tcl CONFIG PENDING CORNERS BENCHES ?OPTIONS?"
    exit 2
}
set design [file rootname [file tail $config]]
set entries [rows::spec_entries $config]
set rows [rows::spec_rows $config]
set keys [rows::pending_keys $pending]

# Take the job count and the output folder out of the options
set jobs [exec nproc]
set out [file join build signoff $design.rows]
set options {}
for {set i 0} {$i < [llength $sim_options]} {incr i} {
    set option [lindex $sim_options $i]
    if {$option in {-j --out}} {
        incr i
        if {$i >= [llength $sim_options]} {
            puts stderr "sim_rows: $option needs a value"
            exit 2
        }
        set [expr {$option eq "-j" ? "jobs" : "out"}] [lindex $sim_options $i]
    } else {
        lappend options $option
    }
}

# Run one signoff sim for each corner, as many at a time as there are jobs
# A corner that finishes hands its jobs to the next one waiting.
proc launch {corner share} {
    global config benches out options output shares running
    set command [list signoff sim $config {*}$benches --corner $corner -j $share --out [file join $out $corner] {*}$options]
    puts "== $corner: [join $command]"
    flush stdout
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set output($corner) ""
    set shares($corner) $share
    fileevent $pipe readable [list collect $pipe $corner]
    incr running
}

# Gather each corner's output, and its exit status at the end
proc collect {pipe corner} {
    global output code seconds running start waiting shares
    append output($corner) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code($corner) 0
    if {[catch {close $pipe} message options]} {
        set code($corner) 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code($corner) [lindex $error_code 2]
        }
    }
    set seconds($corner) [expr {[clock seconds] - $start}]
    puts "== $corner finished after $seconds($corner) s, exit $code($corner)"
    flush stdout
    if {[llength $waiting] > 0} {
        set waiting [lassign $waiting next]
        launch $next $shares($corner)
    }
    incr running -1
}

if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "sim_rows: -j needs a whole number of jobs, got '$jobs'"
    exit 2
}
set start [clock seconds]
set running 0
set first [expr {min($jobs, [llength $corners])}]
set waiting [lrange $corners $first end]
foreach corner [lrange $corners 0 $first-1] share [rows::share $jobs $first] {
    launch $corner $share
}
while {$running > 0} {
    vwait running
}

set missed {}
set unlisted {}
set broken {}
foreach corner $corners {
    puts "== $corner"
    puts [string trimright $output($corner)]
    set run_dir [file join $out $corner]
    set parsed [rows::parse $output($corner)]

    # Mark the rows by the netlist that each bench simulated
    if {[llength $parsed] > 0} {
        puts "rows at $corner:"
    }
    set marks [dict create]
    foreach row $parsed {
        lassign $row name verdict text
        set bench [rows::bench_of $entries $name]
        if {$bench eq ""} {
            set mark unmarked
            lappend broken "$name at $corner (no bench for the row)"
        } elseif {[dict exists $marks $bench]} {
            set mark [dict get $marks $bench]
        } elseif {[catch {rows::run_mark $run_dir $bench $corner} mark]} {
            lappend broken "$bench at $corner ($mark)"
            set mark unmarked
        }
        dict set marks $bench $mark
        puts [format "  %-18s %-10s %-12s %s" $name $mark $verdict $text]
    }

    # Gather the rows that gate
    set reported 0
    foreach row $parsed {
        lassign $row name verdict text
        if {$verdict eq "not measured"} {
            lappend broken "$name at $corner (not measured)"
            continue
        }
        if {$verdict eq "missed"} {
            incr reported
        }
        if {$verdict ne "missed" || ![rows::gates $rows $name $corner]} {
            continue
        }
        lappend missed "$name at $corner ([dict get $marks [rows::bench_of $entries $name]]): $text"
        if {![rows::listed $design $name $keys]} {
            lappend unlisted "$name at $corner"
        }
    }

    # Count a bench with no figures, or a run that failed without a missed row, as one that could not run
    foreach bench [rows::silent_benches $output($corner) $benches] {
        lappend broken "$bench at $corner (no figures)"
    }
    if {$code($corner) != 0 && $reported == 0} {
        lappend broken "$corner run (exit $code($corner))"
    }
}

puts "== summary"
foreach corner $corners {
    puts "$corner: $seconds($corner) s"
}
puts "wall time: [expr {[clock seconds] - $start}] s with $jobs jobs"
puts "missed rows: [llength $missed]"
foreach line $missed {
    puts "  $line"
}
foreach line $unlisted {
    puts "not in $pending: $line"
}
foreach line $broken {
    puts "could not run: $line"
}
if {[llength $unlisted] > 0 || [llength $broken] > 0} {
    puts "rows: FAIL"
    exit 1
}
puts "rows: every missed row stands in $pending"
