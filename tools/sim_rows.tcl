# Run benches one corner at a time and sum up the rows
#
# Usage: tclsh tools/sim_rows.tcl CONFIG PENDING CORNERS BENCHES [OPTIONS]
# Every bench runs at every corner, whatever an earlier one gave. OPTIONS go
# to signoff sim as they are. Each row is marked extracted, schematic,
# logic or model by what its run simulated (rows::run_mark). The exit
# status follows signoff's rule: 0 when every missed row stands in PENDING,
# 1 when a missed row is not listed or a bench could not run.
source [file join [file dirname [info script]] rows.tcl]

lassign $argv config pending corners benches sim_options
if {[llength $argv] ni {4 5} || $corners eq "" || $benches eq ""} {
    puts stderr "usage: tclsh tools/sim_rows.tcl CONFIG PENDING CORNERS BENCHES ?OPTIONS?"
    exit 2
}
set design [file rootname [file tail $config]]
set rows [rows::spec_rows $config]
set keys [rows::pending_keys $pending]

set missed {}
set unlisted {}
set broken {}
foreach bench $benches {
    foreach corner $corners {
        puts "== $bench at $corner"
        flush stdout
        set status [catch {exec signoff sim $config $bench --corner $corner {*}$sim_options 2>@1} output options]
        puts $output
        set code 0
        if {$status} {
            set code 1
            set error_code [dict get $options -errorcode]
            if {[lindex $error_code 0] eq "CHILDSTATUS"} {
                set code [lindex $error_code 2]
            }
        }

        # Mark the rows by the netlist that the run simulated
        set out_index [lsearch -exact $sim_options --out]
        if {$out_index >= 0} {
            set run_dir [lindex $sim_options $out_index+1]
        } else {
            set run_dir [file join build signoff $design.sim.$bench]
        }
        set parsed [rows::parse $output]
        if {[llength $parsed] > 0} {
            if {[catch {rows::run_mark $run_dir $bench $corner} mark]} {
                lappend broken "$bench at $corner ($mark)"
                set mark unmarked
            }
            puts "rows of $bench at $corner, marked $mark:"
            foreach row $parsed {
                lassign $row name verdict text
                puts [format "  %-18s %-10s %-8s %s" $name $mark $verdict $text]
            }
        }

        # Gather the rows that gate
        set gating 0
        set reported 0
        foreach row $parsed {
            lassign $row name verdict text
            if {$verdict eq "missed"} {
                incr reported
            }
            if {$verdict ne "missed" || ![rows::gates $rows $name $corner]} {
                continue
            }
            incr gating
            lappend missed "$name at $corner ($mark): $text"
            if {![rows::listed $design $name $keys]} {
                lappend unlisted "$name at $corner"
            }
        }

        # Count a run that failed without a missed row as one that could not run
        if {$code != 0 && $reported == 0} {
            lappend broken "$bench at $corner (exit $code)"
        }
    }
}

puts "== summary"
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
