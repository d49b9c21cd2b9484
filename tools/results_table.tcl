# Results table for the README
#
# Usage: tclsh tools/results_table.tcl REPORTS README [RUN_NOTE]
# REPORTS is one report.json or several, separated by commas. Replaces the
# part of README between the results markers with a table of every row that
# signoff judged in each report, then every check of each run.
package require json

lassign $argv reports readme_path note
if {$reports eq "" || $readme_path eq ""} {
    error "usage: tclsh tools/results_table.tcl REPORTS README ?RUN_NOTE?"
}

# Read each report
set runs {}
foreach report_path [split $reports ,] {
    set handle [open $report_path r]
    set report [json::json2dict [read $handle]]
    close $handle
    if {![dict exists $report checks spec items]} {
        error "results_table: $report_path has no spec items"
    }
    lappend runs $report
}

# Build one table of rows for each configuration
set lines {}
set count 0
foreach report $runs {
    if {[llength $lines] > 0} {
        lappend lines ""
    }
    lappend lines "Configuration `[dict get $report name]`:"
    lappend lines ""
    lappend lines "| Row | Status | Figure |"
    lappend lines "|---|---|---|"
    foreach item [dict get $report checks spec items] {
        set text [string map {| /} [dict get $item text]]
        lappend lines "| [dict get $item name] | [dict get $item status] | $text |"
        incr count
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
}

# List every check of each run and its verdict
lappend lines ""
lappend lines "| Configuration | Check | Status |"
lappend lines "|---|---|---|"
foreach report $runs {
    dict for {check result} [dict get $report checks] {
        lappend lines "| [dict get $report name] | $check | [dict get $result status] |"
    }
}
lappend lines ""
lappend lines "Verdicts of that run: [join [lmap report $runs {format %s:\ %s [dict get $report name] [dict get $report verdict]}] {, }]."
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
puts "results_table: wrote $count rows from [llength $runs] reports into $readme_path"
