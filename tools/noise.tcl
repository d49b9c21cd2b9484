# Noise contributions from ngspice's noise summary

namespace eval noise {}

# Read 'print all' of a noise2 plot into a dict of device -> {total flicker}
# Devices are named by their path below the channel instance, as csa.xm1.
proc noise::contributions {text channel} {
    set devices [dict create]
    set total ""
    foreach line [split $text \n] {
        if {[regexp {^onoise_total\s*=\s*(\S+)$} $line -> value]} {
            set total $value
        } elseif {[regexp "^onoise_total\\.m\\.$channel\\.x(\\S+?)\\.m(sky130_\[^. \]+)(\\.1overf)?\\s*=\\s*(\\S+)\$" $line -> path model flicker value]} {
            set name [device_name $path]
            if {![dict exists $devices $name]} {
                dict set devices $name {0.0 0.0}
            }
            lassign [dict get $devices $name] sum flicker_sum
            if {$flicker ne ""} {
                set flicker_sum [expr {hypot($flicker_sum, $value)}]
            } else {
                set sum [expr {hypot($sum, $value)}]
            }
            dict set devices $name [list $sum $flicker_sum]
        } elseif {[regexp "^onoise_total_r\\.$channel\\.x(\\S+?)\\.x0\\.(rbody|rhead)\\s*=\\s*(\\S+)\$" $line -> path part value]} {
            set name [device_name $path]
            if {![dict exists $devices $name]} {
                dict set devices $name {0.0 0.0}
            }
            lassign [dict get $devices $name] sum flicker_sum
            dict set devices $name [list [expr {hypot($sum, $value)}] $flicker_sum]
        }
    }
    if {$total eq "" || ![string is double -strict $total]} {
        error "noise: no onoise_total in the summary"
    }
    if {[dict size $devices] == 0} {
        error "noise: no device of $channel in the summary"
    }
    list $total $devices
}

# Name a device by its block and its own instance, as csa.xm1
proc noise::device_name {path} {
    set parts [split $path .]
    return "[lindex $parts 0].[join [lrange $parts 1 end] .]"
}

# Add the devices of each block in quadrature
proc noise::blocks {devices} {
    set blocks [dict create]
    dict for {name values} $devices {
        set block [lindex [split $name .] 0]
        set sum 0.0
        if {[dict exists $blocks $block]} {
            set sum [dict get $blocks $block]
        }
        dict set blocks $block [expr {hypot($sum, [lindex $values 0])}]
    }
    return $blocks
}

# Sort a dict of name -> value, or name -> {value ...}, largest first
proc noise::largest {entries} {
    set pairs {}
    dict for {name values} $entries {
        lappend pairs [list $name [lindex $values 0]]
    }
    lsort -real -decreasing -index 1 $pairs
}
