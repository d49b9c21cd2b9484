# Datasheet plots from a run's waveforms
set tools [file dirname [file normalize [info script]]]
source [file join $tools .. benches lib measure.tcl]
source [file join $tools datasheet.tcl]

namespace eval plots {
    variable event_time 5e-6
    variable largest_png 60000
}

# Write columns of numbers, one row per line
# With breaks set, a row whose first value does not rise starts a new line
# in gnuplot, so a repeated charge is not joined to the one before.
proc plots::write_columns {path columns {breaks 0}} {
    set length [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $length} {
            error "plots: columns of unequal length for $path"
        }
    }
    set handle [open $path w]
    set previous {}
    for {set index 0} {$index < $length} {incr index} {
        set row [lmap column $columns {lindex $column $index}]
        if {$breaks && $previous ne "" && [lindex $row 0] <= $previous} {
            puts $handle ""
        }
        set previous [lindex $row 0]
        puts $handle [join $row " "]
    }
    close $handle
}

# Shift a pulse to its event and its baseline, in us and mV
proc plots::pulse {times values} {
    variable event_time
    set baseline [measure::mean $times $values [expr {$event_time - 0.5e-6}] [expr {$event_time - 0.01e-6}]]
    set x [lmap t $times {expr {($t - $event_time)*1e6}}]
    set y [lmap v $values {expr {($v - $baseline)*1e3}}]
    list $x $y
}

# Measure the residual after the peak in percent of the peak
proc plots::residual {times values} {
    variable event_time
    set baseline [measure::mean $times $values [expr {$event_time - 1e-6}] [expr {$event_time - 0.01e-6}]]
    lassign [measure::peak $times $values $baseline $event_time [lindex $times end]] height peak_time
    set x {}
    set y {}
    foreach t $times v $values {
        if {$t >= $peak_time} {
            lappend x [expr {($t - $peak_time)*1e6}]
            lappend y [expr {100.0*($v - $baseline)/$height}]
        }
    }
    list $x $y
}

# Measure held steps against their line, in percent of full scale
proc plots::inl_points {charges held} {
    if {[llength $charges] < 3 || [llength $charges] != [llength $held]} {
        error "plots: INL needs three charges or more, each with a held value"
    }
    lassign [measure::line_fit $charges $held] slope intercept
    set low [lindex [lsort -real $charges] 0]
    set high [lindex [lsort -real $charges] end]
    set full_scale [expr {abs($slope)*($high - $low)}]
    if {$full_scale == 0} {
        error "plots: the held steps do not change with charge"
    }
    set x [lmap q $charges {expr {100.0*($q - $low)/($high - $low)}}]
    set y [lmap q $charges v $held {expr {100.0*($v - $intercept - $slope*$q)/$full_scale}}]
    list $x $y
}

proc plots::read_row {path} {
    set handle [open $path r]
    set row [string trim [read $handle]]
    close $handle
    foreach value $row {
        if {![rows::is_number $value]} {
            error "plots: '$path' holds a value that is not a number: '$value'"
        }
    }
    return $row
}

# Write the data files of every plot
proc plots::prepare {run_dir data_dir} {
    file mkdir $data_dir
    foreach corner $::sheet::corners {
        foreach bench {baseline bypass} {
            set data [measure::read_wrdata [sheet::run_file $run_dir $bench $corner baseline_out.txt] out]
            write_columns [file join $data_dir ${bench}_$corner.dat] [pulse [dict get $data x] [dict get $data out]]
            write_columns [file join $data_dir ${bench}_residual_$corner.dat] [residual [dict get $data x] [dict get $data out]]
        }
        set data [measure::read_wrdata [sheet::run_file $run_dir event $corner event_shaper.txt] {gas si out_gas out_si}]
        foreach range {gas si} {
            write_columns [file join $data_dir event_${range}_$corner.dat] [pulse [dict get $data x] [dict get $data $range]]
        }
        foreach bench {inl_gas inl_si} {
            set charges [read_row [sheet::run_file $run_dir $bench $corner inl_charges.txt]]
            set held [read_row [sheet::run_file $run_dir $bench $corner inl_held.txt]]
            write_columns [file join $data_dir ${bench}_$corner.dat] [inl_points $charges $held] 1
        }
        set data [measure::read_wrdata [sheet::run_file $run_dir noise $corner noise_density.txt] density]
        set density [lmap v [dict get $data density] {expr {$v*1e9}}]
        write_columns [file join $data_dir noise_$corner.dat] [list [dict get $data x] $density]
    }
    set data [measure::read_wrdata [sheet::run_file $run_dir wake tt wake_out.txt] {out out_ref ready}]
    set times [lmap t [dict get $data x] {expr {$t*1e6}}]
    write_columns [file join $data_dir wake_tt.dat] [list $times [dict get $data out] [dict get $data out_ref] [dict get $data ready]]
}

# List the figures with their benches and captions
proc plots::figures {} {
    return {
        event_gas.png {baseline bypass} "Output of a 50 fC gas event at tt, against its baseline, with the filter on (baseline bench, gas range) and bypassed (bypass bench, solid-state range). Without the filter only the fast part of the charge reaches the peak through Cf 0.4 pF, and the ion tail stays on the baseline."
        baseline_residual.png {baseline bypass} "Output against its baseline after the peak of a 50 fC gas event, in percent of the peak, with the filter on at every corner and bypassed at tt (baseline and bypass benches). The baseline row is judged from 1 to 10 us, at most 2%."
        pulses.png event "Shaper output for a 50 fC gas event (gas range) and a 100 fC fast charge (solid-state range) at every corner (event bench). The output is tracked, so the hold times of 260 and 200 ns can be read off against each corner's peak."
        inl.png {inl_gas inl_si} "Held step of each of 21 charges evenly spread over each range against the least-squares line through them, in percent of the line's span, at every corner (inl_gas and inl_si benches). The INL rows take the largest deviation. Each step is read against the channel's tracked output before its event. The second point at full scale is a second charge 60 us (gas) or 20 us (solid-state) after the first."
        noise_density.png noise "Output noise density at out in track mode, gas range, 10 pF detector, at every corner (noise bench, .noise)."
        wake.png wake "Wake-up from power-down at tt: en rises at 1 us, ready follows, the woken output settles over the 60 us after ready, and a 100 fC gas event comes at 78 us on the woken channel (out) and on an active reference channel (out_ref) (wake bench)."
    }
}

# Write captions that name the run and what it simulated
proc plots::captions {run_dir run_text} {
    set lines [list "The plots come from $run_text."]
    foreach {png benches caption} [figures] {
        set marks {}
        foreach bench $benches {
            foreach corner $::sheet::corners {
                if {$bench eq "wake" && $corner ne "tt"} {
                    continue
                }
                lappend marks [rows::run_mark $run_dir $bench $corner]
            }
        }
        set marks [lsort -unique $marks]
        if {[llength $marks] != 1} {
            error "plots: the runs behind $png simulated different netlists ([join $marks {, }])"
        }
        lappend lines "" ".. figure:: $png" "   :width: 90%" "" "   $caption Netlist: [lindex $marks 0]."
    }
    join $lines \n
}

proc plots::main {root run_dir data_dir script document} {
    variable largest_png
    puts "plots: reading waveforms from $run_dir"
    set run [sheet::describe_run $root $run_dir]
    prepare $run_dir $data_dir
    set output_dir [file dirname $document]
    foreach {png benches caption} [figures] {
        file delete -force [file join $output_dir $png]
    }
    puts "plots: running gnuplot on $script"
    exec gnuplot -e "data='$data_dir'; output='$output_dir'" $script 2>@1
    foreach {png benches caption} [figures] {
        set path [file join $output_dir $png]
        if {![file exists $path]} {
            error "plots: gnuplot wrote no $path"
        }
        set size [file size $path]
        if {$size > $largest_png} {
            error "plots: $path is $size bytes, over $largest_png"
        }
        puts "plots: wrote $path, $size bytes"
    }
    sheet::splice_file $document [dict create plots [captions $run_dir [dict get $run text]]]
    puts "plots: wrote the captions into $document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/plots.tcl RUN_DIR DATA_DIR SCRIPT DOCUMENT"
        exit 2
    }
    plots::main [pwd] {*}$argv
}
