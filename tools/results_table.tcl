# Results table for the README
#
# Usage: tclsh tools/results_table.tcl REPORT README [RUN_NOTE]
# Replaces the part of README between the results markers with a table of
# every row that signoff judged in REPORT (its report.json).
package require json

lassign $argv report_path readme_path note
if {$report_path eq "" || $readme_path eq ""} {
    error "usage: tclsh tools/results_table.tcl REPORT README ?RUN_NOTE?"
}

# Read the report
set handle [open $report_path r]
set report [json::json2dict [read $handle]]
close $handle
if {![dict exists $report checks spec items]} {
    error "results_table: $report_path has no spec items"
}

# Build the table
set lines {}
lappend lines "| Row | Status | Figure |"
lappend lines "|---|---|---|"
foreach item [dict get $report checks spec items] {
    set text [string map {| /} [dict get $item text]]
    lappend lines "| [dict get $item name] | [dict get $item status] | $text |"
}

# Add the stretch and reported rows, which gate nothing
set stretch {}
if {[dict exists $report checks spec notes]} {
    foreach item_note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), (.*)$} $item_note -> name text]} {
            lappend stretch "| $name | [string map {| /} $text] |"
        }
    }
}
if {[llength $stretch] > 0} {
    lappend lines ""
    lappend lines "| Stretch or reported row | Figure |"
    lappend lines "|---|---|"
    lappend lines {*}$stretch
}
lappend lines ""
lappend lines "Verdict of that run: [dict get $report verdict]."
if {$note ne ""} {
    lappend lines ""
    lappend lines $note
}

# Splice it between the markers
set handle [open $readme_path r]
set text [read $handle]
close $handle
set begin "<!-- results begin: written by tools/results_table.tcl -->"
set end "<!-- results end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "results_table: $readme_path has no results markers"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
set handle [open $readme_path w]
puts -nonewline $handle $text
close $handle
puts "results_table: wrote [llength [dict get $report checks spec items]] rows into $readme_path"
