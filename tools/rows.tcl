# Row summary of signoff sim runs

namespace eval rows {}

# Read one run's verdict lines as a list of {name verdict text}
proc rows::parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), (met|missed|measured)\M[^:]*: (.*)$} $line -> name verdict text]} {
            lappend found [list $name $verdict $text]
        }
    }
    return $found
}

# Read the rows of a configuration and its includes as name -> {stretch corners}
# An empty corner list means every corner.
proc rows::spec_rows {config} {
    set rows [dict create]
    set files [list $config]
    set handle [open $config r]
    set text [read $handle]
    close $handle
    foreach {- include} [regexp -all -inline -line {^include\s*=\s*"([^"]+)"} $text] {
        lappend files $include
    }
    foreach path $files {
        set handle [open $path r]
        set name ""
        set in_spec 0
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*\[} $line]} {
                set name ""
                set in_spec [regexp {^\s*\[\[spec\]\]} $line]
            } elseif {$in_spec && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set rows $name {0 {}}
            } elseif {$name eq ""} {
                continue
            } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set rows $name [lreplace [dict get $rows $name] 0 0 1]
            } elseif {[regexp {^\s*corners\s*=\s*\[(.*)\]} $line -> list]} {
                set corners [regexp -all -inline {[^",\s]+} $list]
                dict set rows $name [lreplace [dict get $rows $name] 1 1 $corners]
            }
        }
        close $handle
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
