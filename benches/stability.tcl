# Loop stability of every feedback amplifier
#
# Each loop is broken inside a copy of its cell, at the output net of its
# amplifier: the named driving terminals move to NET__drive and a probe joins
# the two sides. Two AC runs, a series voltage and a shunt current, give the
# loop gain by double injection, in the whole channel with its real loads.
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib loopbreak.tcl]

set root [pwd]
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)

# Loops: name, cell, net, driving terminals, mode
# The filter's drivers are named by kind and gate net, so that the same loop
# breaks in its extracted netlist, whose device names are the extractor's.
set loops {
    {csa_gas csa out {XM3:d XM4:d} gas}
    {csa_si csa out {XM3:d XM4:d} si}
    {csa_reset_gas csa out {XM3:d XM4:d} reset_gas}
    {csa_reset_si csa out {XM3:d XM4:d} reset_si}
    {deconv_gas deconv out {pfet/pg nfet/stage1 res} gas}
    {deconv_bypass deconv out {pfet/pg nfet/stage1 res} si}
    {deconv_clamp deconv out {pfet/pg nfet/stage1 res} clamp_gas}
    {lowpass_first deconv lp1 {pfet/d1 nfet/lp1} gas}
    {lowpass_second deconv lp2 {pfet/d2 nfet/lp2} gas}
    {shaper_first shaper st1 {XMS1:d XMA5:d XRZ1:2} gas}
    {shaper_second shaper out {XMS2:d XMB5:d XRZ2:2} gas}
}

# Control levels of each mode: reset clamp range
set modes {
    gas {0 0 0}
    si {0 0 1}
    reset_gas {1 1 0}
    reset_si {1 1 1}
    clamp_gas {0 1 0}
}

# Take the cells from the channel's own instances
set cells {}
foreach line [subcircuit [read_lines [file join $root netlist laidecon.spice]] laidecon_core] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] ne "wireload"} {
        lappend cells [lindex $words end]
    }
}
if {[llength $cells] != 5} {
    error "stability: expected five cells in laidecon_core, found '$cells'"
}

# Take each cell from signoff's netlist where it holds it, else from the build
set given [read_lines $env(SIGNOFF_NETLIST)]
proc cell_source {cell} {
    global given root
    foreach line $given {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return $::env(SIGNOFF_NETLIST)
        }
    }
    return [file join $root build xschem $cell.spice]
}

# Write and run the deck of one loop
proc run_loop {name cell net drivers mode} {
    global root run_dir header cells modes
    set lines [read_lines [cell_source $cell]]
    set broken [break_cell [subcircuit $lines $cell] $cell $net $drivers]
    set channel [read_lines [file join $root netlist laidecon.spice]]
    set core {}
    set probe_b xchannel.x$cell.$net
    set ports [lrange [regexp -all -inline {\S+} [lindex $broken 0]] 2 end]
    foreach line [subcircuit $channel laidecon_core] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] eq $cell && [string match -nocase x* [lindex $words 0]]} {
            lset words end ${cell}_break
            set line [join $words " "]
            # Name a port net as the channel does
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                set probe_b xchannel.[lindex $words [expr {$index + 1}]]
            }
        }
        lappend core $line
    }
    lassign [dict get $modes $mode] reset clamp range
    set deck [file join $run_dir $name.sp]
    set handle [open $deck w]
    puts $handle "* loop $name"
    puts $handle ".include $header"
    foreach other $cells {
        puts $handle ".include [cell_source $other]"
    }
    puts $handle [join $broken \n]
    puts $handle [join [subcircuit $channel control_buffer] \n]
    puts $handle ".include [file join $root netlist wireload.spice]"
    puts $handle [join $core \n]
    puts $handle ".param loop_voltage=1 loop_current=0"
    puts $handle "vdd vdd 0 {vdd}"
    puts $handle "xchannel in out hold bias_en reset clamp range_q tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 laidecon_core"
    puts $handle ".include [file join $root benches include controls.spice]"
    puts $handle "xtrim tp_trim0 tp_trim1 tp_trim2 tp_trim3 vdd 0 trim_nominal"
    puts $handle "cdetector in 0 10p"
    puts $handle "cload out 0 2p"
    foreach {control level} [list bias_en 1 reset $reset clamp $clamp range_q $range hold 0] {
        puts $handle "vlevel_$control level_$control 0 [expr {$level ? {{vdd}} : 0}]"
        puts $handle "xbuffer_$control level_$control $control vdd 0 control_buffer"
    }
    if {!$clamp} {
        # Stand in for the charge that the clamp leaves on the summing node
        puts $handle "rhold xchannel.deconv_out xchannel.xdeconv.sum 10g"
    }
    set probe xchannel.x$cell
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "ac dec 20 100 1g"
    puts $handle "let va = v($probe.${net}__drive)"
    puts $handle "let vb = v($probe_b)"
    puts $handle "alterparam loop_voltage=0"
    puts $handle "alterparam loop_current=1"
    puts $handle "reset"
    puts $handle "ac dec 20 100 1g"
    puts $handle "let ib = i(v.$probe.vloop_probe)"
    puts $handle "let ar = real(ac1.va)"
    puts $handle "let ai = imag(ac1.va)"
    puts $handle "let br = real(ac1.vb)"
    puts $handle "let bi = imag(ac1.vb)"
    puts $handle "let cr = real(ib)"
    puts $handle "let ci = imag(ib)"
    puts $handle "wrdata [file join $run_dir $name.txt] ar ai br bi cr ci"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    measure::run_ngspice stability $deck [file join $run_dir $name.log]
    set data [measure::read_wrdata [file join $run_dir $name.txt] {ar ai br bi cr ci}]
    set frequencies {}
    set magnitudes {}
    set phases {}
    foreach f [dict get $data x] ar [dict get $data ar] ai [dict get $data ai] \
            br [dict get $data br] bi [dict get $data bi] cr [dict get $data cr] ci [dict get $data ci] {
        lassign [measure::double_injection [list $ar $ai] [list $br $bi] [list $cr $ci]] tr ti
        lappend frequencies $f
        lappend magnitudes [expr {hypot($tr, $ti)}]
        lappend phases [expr {atan2($ti, $tr)*180.0/acos(-1)}]
    }
    measure::phase_margin $frequencies $magnitudes $phases
}

# Run every loop and report the smallest margin
set smallest {}
foreach loop $loops {
    lassign $loop name cell net drivers mode
    puts "stability: loop $name ($cell, $net, $mode)"
    lassign [run_loop $name $cell $net $drivers $mode] margin crossing
    measure::figure pm_${name}_deg $margin
    measure::figure ugf_${name}_mhz [expr {$crossing/1e6}]
    if {$smallest eq "" || $margin < $smallest} { set smallest $margin }
}
measure::figure pm_min_deg $smallest
