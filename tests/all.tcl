# Run every Tcl test file
#
# Each file runs in its own tclsh. The last line is the plain count that CI
# reads, and the exit status is 1 on any failure or unread summary.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "[file tail $path]: $skip skipped cases count as failures"
            incr failed $skip
        }
    } else {
        puts "[file tail $path]: no summary line, counted as a failure"
        incr broken
    }
}
incr failed $broken
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
