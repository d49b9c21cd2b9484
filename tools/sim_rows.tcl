# Run benches at several corners side by side and sum up the rows
#
# Usage: tclsh tools/sim_rows.tcl CONFIG PENDING CORNERS BENCHES [OPTIONS]
# Each bench at each corner is one signoff sim, so that its CPU time can be
# printed, and the runs go side by side while jobs are free. The runs with
# mismatch samples start first, with several jobs each, and a bench with no
# sampled row at a corner runs there without samples. OPTIONS go to
# signoff sim as they are, except -j N, the jobs of all runs together (the
# machine's cores by default), and --out DIR, which gets a folder for each
# run (build/signoff/NAME.rows by default). Each row is marked extracted,
# schematic, logic or model by what its run simulated (rows::run_mark). The
# exit status follows signoff's rule: 0 when every missed row stands in
# PENDING, 1 when a missed row is not listed or a bench could not run.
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
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "sim_rows: -j needs a whole number of jobs, got '$jobs'"
    exit 2
}
set samples_index [lsearch -exact $options --samples]
set sampling [expr {$samples_index < 0 || [lindex $options $samples_index+1] ne "0"}]

# Make one run of each bench at each corner, the sampled ones first
set tasks {}
set single {}
foreach corner $corners {
    set sampled [expr {$sampling ? [rows::sampled_benches $entries $benches $corner] : {}}]
    foreach bench $benches {
        set conditions [rows::bench_conditions $entries $bench]
        if {$bench in $sampled} {
            lappend tasks [list "$corner $bench samples" $corner.samples/$bench $bench 1 $conditions]
        } else {
            lappend single [list "$corner $bench" $corner/$bench $bench 0 $conditions]
        }
    }
}
lappend tasks {*}$single

# Run one signoff sim for each task, while jobs are free
# Bash's times after the run gives the CPU time of every process it started.
proc launch {task share} {
    global config out options output task_share running free began
    lassign $task name folder bench sampled
    set command [list signoff sim $config $bench --corner [lindex $name 0] -j $share --out [file join $out $folder] {*}$options]
    if {!$sampled && "--samples" ni $options} {
        lappend command --samples 0
    }
    puts "== $name: [join $command]"
    flush stdout
    set script {"$@"; status=$?; times; exit $status}
    set pipe [open |[concat [list bash -c $script bash] $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set output($name) ""
    set task_share($name) $share
    set began($name) [clock seconds]
    fileevent $pipe readable [list collect $pipe $name]
    incr running
    incr free -$share
}

proc launch_waiting {} {
    global waiting free jobs
    while {[llength $waiting] > 0 && $free > 0} {
        set waiting [lassign $waiting next]
        launch $next [rows::task_share $jobs $free {*}[lrange $next 3 4]]
    }
}

# Gather each task's output, its exit status and its CPU time at the end
proc collect {pipe name} {
    global output code seconds cpu running task_share free began
    append output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code($name) 0
    if {[catch {close $pipe} message options]} {
        set code($name) 1
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code($name) [lindex $error_code 2]
        }
    }
    set seconds($name) [expr {[clock seconds] - $began($name)}]
    if {[catch {rows::child_seconds $output($name)} cpu($name)]} {
        set cpu($name) "unknown"
    } else {
        set cpu($name) [format %.1f $cpu($name)]
        set output($name) [join [lrange [split [string trimright $output($name)] \n] 0 end-2] \n]
    }
    puts "== $name finished after $seconds($name) s, $cpu($name) s of CPU, exit $code($name)"
    flush stdout
    incr free $task_share($name)
    launch_waiting
    incr running -1
}

set start [clock seconds]
set running 0
set free $jobs
set waiting $tasks
launch_waiting
while {$running > 0} {
    vwait running
}

set missed {}
set unlisted {}
set broken {}
foreach task $tasks {
    lassign $task name folder task_benches
    set corner [lindex $name 0]
    if {$cpu($name) eq "unknown"} {
        lappend broken "$name run (no CPU time)"
    }
    puts "== $name"
    puts [string trimright $output($name)]
    set run_dir [file join $out $folder]
    set parsed [rows::parse $output($name)]

    # Mark the rows by the netlist that each bench simulated
    if {[llength $parsed] > 0} {
        puts "rows at $name:"
    }
    set marks [dict create]
    foreach row $parsed {
        lassign $row row_name verdict text
        set bench [rows::bench_of $entries $row_name]
        if {$bench eq ""} {
            set mark unmarked
            lappend broken "$row_name at $name (no bench for the row)"
        } elseif {[dict exists $marks $bench]} {
            set mark [dict get $marks $bench]
        } elseif {[catch {rows::run_mark $run_dir $bench $corner} mark]} {
            lappend broken "$bench at $name ($mark)"
            set mark unmarked
        }
        dict set marks $bench $mark
        puts [format "  %-18s %-22s %-12s %s" $row_name $mark $verdict $text]
    }

    # Gather the rows that gate
    set reported 0
    foreach row $parsed {
        lassign $row row_name verdict text
        if {$verdict eq "not measured"} {
            lappend broken "$row_name at $name (not measured)"
            continue
        }
        if {$verdict eq "missed"} {
            incr reported
        }
        if {$verdict ne "missed" || ![rows::gates $rows $row_name $corner]} {
            continue
        }
        lappend missed "$row_name at $corner ([dict get $marks [rows::bench_of $entries $row_name]]): $text"
        if {![rows::listed $design $row_name $keys]} {
            lappend unlisted "$row_name at $corner"
        }
    }

    # Count a bench with no figures, or a run that failed without a missed row, as one that could not run
    foreach bench [rows::silent_benches $output($name) $task_benches] {
        lappend broken "$bench at $name (no figures)"
    }
    if {$code($name) != 0 && $reported == 0} {
        lappend broken "$name run (exit $code($name))"
    }
}

puts "== summary"
set total_cpu 0.0
foreach task $tasks {
    set name [lindex $task 0]
    puts [format "%-34s %6d s wall, %8s s CPU" $name $seconds($name) $cpu($name)]
    if {$cpu($name) ne "unknown"} {
        set total_cpu [expr {$total_cpu + $cpu($name)}]
    }
}
puts "wall time: [expr {[clock seconds] - $start}] s with $jobs jobs, [format %.0f $total_cpu] s of CPU"
puts "missed rows: [llength [lsort -unique $missed]]"
foreach line [lsort -unique $missed] {
    puts "  $line"
}
foreach line [lsort -unique $unlisted] {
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
