# Gate netlist to kit SPICE

namespace eval gates {
    # Supply pins of the kit's cells
    variable supplies {VGND vss VNB vss VPWR vdd VPB vdd}

    # Physical-only cells of the kit with no subcircuit in its SPICE
    # The sky130_ef fill cells hold no transistors, so they are left out. Every
    # other cell without a subcircuit, such as sky130_ef_sc_hd__decap_12, fails.
    variable physical {sky130_ef_sc_hd__fill_8 sky130_ef_sc_hd__fill_12}
}

# Read each cell's pins in the order of its .subckt line
proc gates::cell_pins {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines
    regsub -all {\n\+} $text " " text

    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set pins {}
            foreach word $rest {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} break
                lappend pins $word
            }
            dict set cells $name $pins
        }
    }
    if {[dict size $cells] == 0} {
        error "gates: no .subckt line in $path"
    }
    return $cells
}

# Split Verilog text into tokens
# The last alternative takes any other character, so that it fails.
proc gates::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text

    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\]{}.,;:=]|\S}
    set tokens {}
    foreach span [regexp -all -inline -indices $pattern $text] {
        set word [string range $text {*}$span]
        switch -regexp -- $word {
            {^\\} { lappend tokens [list name [string range $word 1 end]] }
            {^[A-Za-z_]} { lappend tokens [list name $word] }
            {'} { lappend tokens [list constant $word] }
            {^[0-9]} { lappend tokens [list number $word] }
            {^[()\[\]{}.,;:=]$} { lappend tokens [list mark $word] }
            default {
                set line [expr {[regexp -all \n [string range $text 0 [lindex $span 0]]] + 1}]
                error "gates: unreadable Verilog at line $line: '$word'"
            }
        }
    }
    return $tokens
}

# Look at the text of the token ahead
proc gates::peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index 1]
}

# Take the next token, of an expected kind and text
proc gates::take {kind {text ""}} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        error "gates: the netlist ends early"
    }
    lassign [lindex $tokens $index] found value
    if {$found ne $kind || ($text ne "" && $value ne $text)} {
        set wanted [expr {$text eq "" ? $kind : "'$text'"}]
        error "gates: expected $wanted and read '$value'"
    }
    incr index
    return $value
}

# Take one net: a name, a bit of a bus, a constant bit or nothing
proc gates::take_net {} {
    variable tokens
    variable index
    lassign [lindex $tokens $index] kind value
    switch $kind {
        name {
            incr index
            if {[peek] eq "\["} {
                incr index
                set bit [take number]
                take mark "\]"
                return "$value\[$bit\]"
            }
            return $value
        }
        constant {
            incr index
            if {[regexp {^1?'[bB]([01])$} $value -> bit]} {
                return 1'b$bit
            }
            error "gates: constant $value is not a single 0 or 1"
        }
        mark {
            if {$value eq ")"} { return "" }
        }
    }
    error "gates: expected a net and read '$value'"
}

# Read the one module of a gate netlist
# The result holds the module's name, its ports with their directions and its
# cell instances, each as {cell instance {pin net ...}}. An empty net is an
# open pin.
proc gates::read_verilog {text} {
    variable tokens [tokens $text]
    variable index 0
    set count [llength $tokens]
    set module ""
    set ports {}
    set instances {}

    while {$index < $count} {
        set word [take name]
        switch $word {
            module {
                if {$module ne ""} {
                    error "gates: more than one module in the netlist"
                }
                set module [take name]
                if {[peek] eq "("} {
                    incr index
                    while {[peek] ne ")"} {
                        take name
                        if {[peek] ne ")"} { take mark , }
                    }
                    incr index
                }
                take mark ";"
            }
            input - output - inout {
                set bits {""}
                if {[peek] eq "\["} {
                    incr index
                    set high [take number]
                    take mark :
                    set low [take number]
                    take mark "\]"
                    set step [expr {$high >= $low ? -1 : 1}]
                    set bits {}
                    for {set bit $high} {$bit != $low + $step} {incr bit $step} {
                        lappend bits "\[$bit\]"
                    }
                }
                while 1 {
                    set name [take name]
                    foreach bit $bits {
                        dict set ports $name$bit $word
                    }
                    if {[peek] ne ","} break
                    incr index
                }
                take mark ";"
            }
            wire {
                while {[peek] ne ";"} {
                    if {$index >= $count} { error "gates: the netlist ends early" }
                    incr index
                }
                incr index
            }
            endmodule {
                if {$module eq ""} {
                    error "gates: endmodule with no module"
                }
            }
            assign {
                error "gates: assign statements are not supported"
            }
            default {
                if {$module eq ""} {
                    error "gates: '$word' outside a module"
                }
                set cell $word
                set instance [take name]
                take mark "("
                set pins {}
                while {[peek] ne ")"} {
                    take mark .
                    set pin [take name]
                    take mark "("
                    if {[dict exists $pins $pin]} {
                        error "gates: pin $pin of $instance is connected twice"
                    }
                    dict set pins $pin [take_net]
                    take mark ")"
                    if {[peek] ne ")"} { take mark , }
                }
                incr index
                take mark ";"
                lappend instances [list $cell $instance $pins]
            }
        }
    }
    if {$module eq ""} {
        error "gates: no module in the netlist"
    }
    return [dict create module $module ports $ports instances $instances]
}

# Turn a Verilog name into a SPICE node or instance name
proc gates::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Write the gate netlist as one subcircuit of kit cells
# ports lists the signal ports in the order wanted; vdd and vss follow them.
proc gates::convert {verilog cells subckt ports {source ""}} {
    variable supplies
    variable physical

    set design [read_verilog $verilog]

    # Check the ports against the module's
    set declared [dict keys [dict get $design ports]]
    if {[lsort $declared] ne [lsort $ports]} {
        error "gates: ports {$ports} differ from the module's {$declared}"
    }

    # Map every Verilog net to one SPICE node
    set nodes [dict create 1'b0 vss 1'b1 vdd]
    set owners [dict create vdd vdd vss vss]
    foreach port $ports {
        dict set nodes $port [spice_name $port]
        set key [string tolower [spice_name $port]]
        if {[dict exists $owners $key]} {
            error "gates: port $port clashes with [dict get $owners $key] in SPICE"
        }
        dict set owners $key $port
    }

    # Write one line for each instance
    set lines {}
    set names [dict create]
    set open 0
    foreach instance [dict get $design instances] {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            if {$cell in $physical} continue
            error "gates: cell $cell of $name has no subcircuit in the cell SPICE"
        }
        set order [dict get $cells $cell]
        foreach pin [dict keys $pins] {
            if {$pin ni $order} {
                error "gates: cell $cell has no pin $pin (instance $name)"
            }
        }
        set line [list x[spice_name $name]]
        if {[dict exists $names [string tolower [lindex $line 0]]]} {
            error "gates: instance $name clashes with another in SPICE"
        }
        dict set names [string tolower [lindex $line 0]] 1
        foreach pin $order {
            if {[dict exists $supplies $pin]} {
                lappend line [dict get $supplies $pin]
                continue
            }
            set net ""
            if {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
            }
            if {$net eq ""} {
                lappend line open_[incr open]
                continue
            }
            if {![dict exists $nodes $net]} {
                set node [spice_name $net]
                set key [string tolower $node]
                if {[dict exists $owners $key]} {
                    error "gates: net $net clashes with [dict get $owners $key] in SPICE"
                }
                dict set owners $key $net
                dict set nodes $net $node
            }
            lappend line [dict get $nodes $net]
        }
        lappend line $cell
        lappend lines [join $line " "]
    }
    if {[llength $lines] == 0} {
        error "gates: the netlist has no cells"
    }

    # Open pins take their own nodes, so these names must be free
    foreach key [dict keys $owners open_*] {
        error "gates: net [dict get $owners $key] clashes with an open pin's node"
    }

    set text "* $subckt, generated by tools/gates_to_spice.tcl; do not edit\n"
    if {$source ne ""} {
        append text "* from [file tail $source], module [dict get $design module]\n"
    }
    append text ".subckt $subckt [join $ports " "] vdd vss\n"
    append text [join $lines \n]\n
    append text ".ends\n"
    return $text
}

# Convert a file from the command line
proc gates::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh tools/gates_to_spice.tcl NETLIST.v CELLS.spice OUT.spice SUBCKT \"PORT ...\""
    }
    lassign $arguments verilog_path cell_path out_path subckt ports
    puts "gates: reading [file tail $cell_path]"
    set cells [cell_pins $cell_path]

    puts "gates: converting $verilog_path"
    set handle [open $verilog_path r]
    set verilog [read $handle]
    close $handle
    set text [convert $verilog $cells $subckt $ports $verilog_path]

    # Write through a temporary file so that a failure leaves no output
    file mkdir [file dirname $out_path]
    set handle [open $out_path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out_path.tmp $out_path
    set count [expr {[regexp -all -line {^x} $text]}]
    puts "gates: wrote $out_path, $count cells in $subckt"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gates::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
