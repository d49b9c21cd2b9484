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

# Collect the names of stretch rows from a configuration and its includes
proc rows::stretch_names {config} {
    set names {}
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
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*\[\[} $line]} {
                set name ""
            } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
            } elseif {$name ne "" && [regexp {^\s*stretch\s*=\s*true} $line]} {
                lappend names $name
            }
        }
        close $handle
    }
    return $names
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
