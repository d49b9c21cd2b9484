# Row summary of signoff sim runs

namespace eval rows {}

# Read one run's verdict lines as a list of {name verdict text}
# A row whose runs gave no value has the verdict "not measured".
proc rows::parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), (met|missed|measured|not measured)\M[^:]*: (.*)$} $line -> name verdict text]} {
            lappend found [list $name $verdict $text]
        }
    }
    return $found
}

# List the files that a configuration includes, then the configuration
proc rows::config_files {config} {
    set files {}
    set handle [open $config r]
    set text [read $handle]
    close $handle
    foreach {- include} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
        lappend files $include
    }
    lappend files $config
    return $files
}

# Read the [[spec]] entries of a configuration and its includes, in the order
# they stand, as name -> {stretch 0|1 corners LIST samples N conditions N figure F about A unit U reason R}
# An empty corner list means every corner, no samples are 0, conditions
# counts the combinations of an 'at' table (at = {vdd = [1.7]} is 1, and
# at = {temp = [85], vdd = [1.7, 1.9]} is 2), and any other key that the
# entry lacks is "".
proc rows::spec_entries {config} {
    set entries [dict create]
    foreach path [config_files $config] {
        set handle [open $path r]
        set name ""
        set in_spec 0
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*\[} $line]} {
                set name ""
                set in_spec [regexp {^\s*\[\[spec\]\]} $line]
            } elseif {$in_spec && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set entries $name {stretch 0 corners {} samples 0 conditions 0 figure {} about {} unit {} reason {}}
            } elseif {$name eq ""} {
                continue
            } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set entries $name stretch 1
            } elseif {[regexp {^\s*samples\s*=\s*(\d+)\s*$} $line -> count]} {
                dict set entries $name samples $count
            } elseif {[regexp {^\s*at\s*=\s*\{(.*)\}\s*$} $line -> table]} {
                set count 1
                foreach {- values} [regexp -all -inline {\[([^\]]*)\]} $table] {
                    set count [expr {$count*[llength [regexp -all -inline {[^,\s]+} $values]]}]
                }
                dict set entries $name conditions $count
            } elseif {[regexp {^\s*corners\s*=\s*\[(.*)\]} $line -> list]} {
                dict set entries $name corners [regexp -all -inline {[^",\s]+} $list]
            } elseif {[regexp {^\s*(figure|about|unit|reason)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set entries $name $key $value
            }
        }
        close $handle
    }
    return $entries
}

# Read the rows of a configuration as name -> {stretch corners}
proc rows::spec_rows {config} {
    set rows [dict create]
    dict for {name entry} [spec_entries $config] {
        dict set rows $name [list [dict get $entry stretch] [dict get $entry corners]]
    }
    return $rows
}

# Tell whether a row gates at a corner: not a stretch row, and judged there
proc rows::gates {rows name corner} {
    if {![dict exists $rows $name]} {
        return 1
    }
    lassign [dict get $rows $name] stretch corners
    if {$stretch} {
        return 0
    }
    expr {[llength $corners] == 0 || $corner in $corners}
}

# Read the pending keys, one per non-blank line
proc rows::pending_keys {path} {
    set handle [open $path r]
    set keys {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    close $handle
    return $keys
}

# Tell whether a missed row stands in the pending list
proc rows::listed {design row keys} {
    foreach key $keys {
        if {[string match $key $design:spec:$row]} {
            return 1
        }
    }
    return 0
}

# Mark a netlist that a run simulated
# It is extracted, with the cells that Magic extracted named (extracted
# deconv), when it carries one or more of them, schematic when
# every cell is a schematic, and logic when it lists no cell at all, as for
# the sequencer's testbench in Icarus.
proc rows::netlist_mark {path} {
    if {![file exists $path]} {
        error "rows: no netlist '$path'"
    }
    set handle [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [read $handle] \n] {^\s*$}]
    close $handle
    if {![regexp {^\* The cells of bench \S+$} [lindex $lines 0]]} {
        error "rows: '$path' does not begin as a run's netlist"
    }
    if {[llength $lines] == 1} {
        return logic
    }
    if {[lsearch -regexp $lines {^\.subckt }] < 0} {
        error "rows: '$path' holds no subcircuit"
    }
    set drawn {}
    foreach line [lsearch -all -inline -regexp $lines {^\* \S+, extracted by Magic$}] {
        regexp {^\* (\S+), extracted by Magic$} $line -> cell
        lappend drawn $cell
    }
    if {[llength $drawn] > 0} {
        return "extracted [join [lsort -unique $drawn] {, }]"
    }
    return schematic
}

# Mark what one bench's run at one corner simulated
# The model bench's rows are the model's. Any other bench is marked by the
# netlist in its run folder, which for a corner with mismatch samples or
# extra conditions (tt_sample_3, tt_temp_85) is every such run's, and they
# must agree.
proc rows::run_mark {run_dir bench corner} {
    if {$bench eq "model"} {
        return model
    }
    set folders [glob -nocomplain -types d -directory [file join $run_dir spec $bench] $corner ${corner}_*]
    if {[llength $folders] == 0} {
        error "rows: no run of $bench at $corner in $run_dir"
    }
    set marks {}
    foreach folder $folders {
        set netlist [file join $folder cells.spice]
        if {![file exists $netlist]} {
            error "rows: the run of $bench at $corner holds no netlist ($netlist)"
        }
        lappend marks [netlist_mark $netlist]
    }
    set marks [lsort -unique $marks]
    if {[llength $marks] != 1} {
        error "rows: the runs of $bench at $corner simulated different netlists ([join $marks {, }])"
    }
    return [lindex $marks 0]
}

# Tell whether a text is a finite decimal number, which nan and inf are not
proc rows::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The bench that a row's figure comes from, or "" for a row not in the entries
proc rows::bench_of {entries name} {
    if {![dict exists $entries $name]} {
        return ""
    }
    lindex [split [dict get $entries $name figure] .] 0
}

# The benches of a list that printed no figure line in a run's output
# signoff prints each run's figures as 'BENCH CORNER: name=value, ...'.
proc rows::silent_benches {output benches} {
    set silent {}
    foreach bench $benches {
        if {![regexp -line "^[string map {. \\.} $bench] \[^:\]*: \\w+=\\S" $output]} {
            lappend silent $bench
        }
    }
    return $silent
}

# The benches of a list that have a row with mismatch samples at a corner
# A sampled row runs at its own corners, or at tt when it names none.
proc rows::sampled_benches {entries benches corner} {
    set sampled {}
    dict for {name entry} $entries {
        if {[dict get $entry samples] == 0} {
            continue
        }
        set corners [dict get $entry corners]
        if {[llength $corners] == 0} {
            set corners tt
        }
        set bench [lindex [split [dict get $entry figure] .] 0]
        if {$corner in $corners && $bench in $benches && $bench ni $sampled} {
            lappend sampled $bench
        }
    }
    return $sampled
}

# Give a run the jobs it starts with, out of those free
# A run of sampled benches wants half of all jobs, and any other run one job
# for itself and one for each extra condition of its rows (at = {temp =
# [85]}), which signoff runs side by side. A mismatch sample of the baseline
# bench takes about 6 s, against 230 s for one run of the power bench.
proc rows::task_share {jobs free sampled conditions} {
    foreach {name value} [list jobs $jobs free $free] {
        if {![string is integer -strict $value] || $value < 1} {
            error "rows: can't start a run with $name '$value'"
        }
    }
    if {$sampled ni {0 1} || ![string is integer -strict $conditions] || $conditions < 0} {
        error "rows: can't start a run that is sampled '$sampled' with '$conditions' conditions"
    }
    set want [expr {$sampled ? $jobs/2 : 1 + $conditions}]
    return [expr {max(1, min($free, $want))}]
}

# The largest count of extra conditions among the rows of a bench
proc rows::bench_conditions {entries bench} {
    set most 0
    dict for {name entry} $entries {
        if {[lindex [split [dict get $entry figure] .] 0] eq $bench} {
            set most [expr {max($most, [dict get $entry conditions])}]
        }
    }
    return $most
}

# Read the children's CPU seconds from the last two lines of bash's times
proc rows::child_seconds {text} {
    set lines [lrange [split [string trimright $text] \n] end-1 end]
    set pattern {^([0-9]+)m([0-9.]+)s ([0-9]+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 1] -> user_m user_s system_m system_s]
            || ![regexp $pattern [lindex $lines 0]]} {
        error "rows: no CPU times at the end of the run's output"
    }
    expr {60*$user_m + $user_s + 60*$system_m + $system_s}
}
