# Tests of the channel model's measurements and parameter file
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model blocks.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Triangle pulse of 0.2 V peaking at 2 us on a 0.5 V baseline, then a pure exponential tail
proc tail_record {amplitude} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i*10e-9}]
        set v 0.5
        if {$t > 1.5e-6 && $t <= 2e-6} {
            set v [expr {0.5 + 0.2*($t - 1.5e-6)/0.5e-6}]
        } elseif {$t > 2e-6 && $t <= 2.5e-6} {
            set v [expr {0.5 + 0.2*(2.5e-6 - $t)/0.5e-6}]
        } elseif {$t > 2.5e-6} {
            set v [expr {0.5 + $amplitude*exp(-($t - 3e-6)/2e-6)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# Residual after the peak
test after-peak-known {a tail of 4 mV 1 us after a 200 mV peak is 2 percent} -body {
    lassign [tail_record 0.004] times values
    lassign [model_blocks::after_peak $times $values 0 1e-6 1.2e-6 1e-6] percent height tpeak baseline
    list [near $percent 2.0 1e-6] [near $height 0.2 1e-9] [near $tpeak 2e-6 1e-12] [near $baseline 0.5 1e-12]
} -result {1 1 1 1}

test after-peak-sign {an undershoot reads negative} -body {
    lassign [tail_record -0.004] times values
    near [lindex [model_blocks::after_peak $times $values 0 1e-6 1.2e-6 1e-6] 0] -2.0 1e-6
} -result 1

test after-peak-delay {2 us after the peak reads the tail's own decay} -body {
    lassign [tail_record 0.004] times values
    near [lindex [model_blocks::after_peak $times $values 0 1e-6 1.2e-6 2e-6] 0] [expr {2.0*exp(-0.5)}] 1e-3
} -result 1

test worst-order {the worst excursion after the peak, a rise and a dip in both orders} -body {
    set result {}
    foreach {first second} {0.006 -0.009 -0.009 0.006} {
        lassign [tail_record 0.0] times values
        lset values 400 [expr {[lindex $values 400] + $first}]
        lset values 700 [expr {[lindex $values 700] + $second}]
        lappend result [near [lindex [measure::residual $times $values 0 1e-6 1.2e-6 {1e-6 10e-6}] 0] 4.5 1e-6]
    }
    set result
} -result {1 1}

test after-peak-garbled {a word in the record or a record without a pulse fails} -body {
    lassign [tail_record 0.004] times values
    list [catch {model_blocks::after_peak $times [lreplace $values 10 10 abc] 0 1e-6 1.2e-6 1e-6}] \
        [catch {model_blocks::after_peak $times [lrepeat [llength $times] 0.5] 0 1e-6 1.2e-6 1e-6}]
} -result {1 1}

# Exponential fits
proc decay_record {amplitude tau baseline} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i*10e-9}]
        lappend times $t
        lappend values [expr {$baseline + $amplitude*exp(-($t - 1e-6)/$tau)}]
    }
    list $times $values
}

test decay-known {a 250 mV decay of 10 us is recovered} -body {
    lassign [decay_record -0.25 10e-6 1.4] times values
    lassign [model_blocks::decay_fit $times $values 1.4 1e-6 2e-6 39e-6] amplitude tau
    list [near $amplitude -0.25 1e-5] [near $tau 10e-6 1e-9]
} -result {1 1}

test decay-half {a decay of 5 us is told from one of 10 us} -body {
    lassign [decay_record 0.1 5e-6 0.0] times values
    lassign [model_blocks::decay_fit $times $values 0.0 1e-6 2e-6 39e-6] amplitude tau
    list [near $amplitude 0.1 1e-5] [near $tau 5e-6 1e-9]
} -result {1 1}

test amplitude-known {the amplitude at its reference time for a given tau} -body {
    lassign [decay_record 0.03 8e-6 1.0] times values
    lassign [model_blocks::window $times $values 5e-6 20e-6] t v
    near [lindex [model_blocks::amplitude $t $v 1.0 1e-6 8e-6] 0] 0.03 1e-9
} -result 1

test decay-garbled {a word among the samples or an empty window fails} -body {
    lassign [decay_record -0.25 10e-6 1.4] times values
    list [catch {model_blocks::decay_fit $times [lreplace $values 5 5 nan?] 1.4 1e-6 2e-6 39e-6}] \
        [catch {model_blocks::decay_fit $times $values 1.4 1e-6 50e-6 60e-6}]
} -result {1 1}

test line-known {a line of gain 0.98 and offset -0.48} -body {
    lassign [model_blocks::line_fit {0.8 1.0 1.2 1.4} {0.304 0.5 0.696 0.892}] slope intercept
    list [near $slope 0.98 1e-12] [near $intercept -0.48 1e-12]
} -result {1 1}

# Shaper fit on a response of known terms, with its pulse and its pole-zero plateau
proc shaper_record {gain taus} {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i*2e-9}]
        lappend times $t
        lappend values [expr {0.8 + 0.05*$gain*[model_blocks::shaper_step $taus [expr {$t - 1e-6}]]}]
    }
    list $times $values
}

test shaper-known {a shaper of known poles, gain and zero is recovered} -body {
    puts "fitting a shaper of known terms"
    lassign [shaper_record 4.0 {60e-9 85e-9 120e-9 10e-6}] times values
    set fit [model_blocks::shaper_fit $times $values 0.8 1e-6 0.05 1e-6 20e-6]
    list [near [dict get $fit gain] 4.0 0.04] [near [dict get $fit tau_z] 10e-6 0.1e-6] \
        [near [dict get $fit plateau] [expr {4.0*60e-9/10e-6}] 1e-5] [expr {[dict get $fit rms_pct] < 0.5}]
} -result {1 1 1 1}

test shaper-zero {halving the zero doubles the plateau} -body {
    puts "fitting the same shaper with its zero at 5 us"
    lassign [shaper_record 4.0 {60e-9 85e-9 120e-9 5e-6}] times values
    set fit [model_blocks::shaper_fit $times $values 0.8 1e-6 0.05 1e-6 20e-6]
    list [near [dict get $fit tau_z] 5e-6 0.05e-6] [near [dict get $fit plateau] [expr {4.0*60e-9/5e-6}] 1e-5]
} -result {1 1}

test shaper-garbled {a zero step or a falling step with no plateau fails} -body {
    lassign [shaper_record 4.0 {60e-9 85e-9 120e-9 10e-6}] times values
    list [catch {model_blocks::shaper_fit $times $values 0.8 1e-6 0.0 1e-6 20e-6}] \
        [catch {model_blocks::shaper_fit $times $values 0.8 1e-6 -0.05 1e-6 20e-6}]
} -result {1 1}

# Parameter file
proc sample_parameters {} {
    set parameters {}
    set i 0
    foreach name $model_blocks::names {
        dict set parameters $name [expr {1.5e-6*[incr i]}]
    }
    return $parameters
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set scratch [makeDirectory model_scratch]

test parameters-round {every parameter comes back as written} -body {
    set path [file join $scratch round.txt]
    model_blocks::write_parameters $path [sample_parameters] "test values"
    set back [model_blocks::read_parameters $path]
    set same 1
    dict for {name value} [sample_parameters] {
        if {![near [dict get $back $name] $value [expr {1e-8*$value}]]} { set same 0 }
    }
    list $same [string match "# test values*" [read_text $path]]
} -result {1 1}

test parameters-missing-file {a missing file fails} -body {
    model_blocks::read_parameters [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test parameters-garbled {a word for a number, an extra field or a bare name fails} -body {
    set path [file join $scratch garbled.txt]
    set good [file join $scratch good.txt]
    model_blocks::write_parameters $good [sample_parameters]
    set text [read_text $good]
    set result {}
    foreach bad [list {deconv_k0 zero} {deconv_k0 0.45 0.46} {deconv_k0}] {
        write_text $path [regsub -line {^deconv_k0 .*$} $text $bad]
        lappend result [catch {model_blocks::read_parameters $path}]
    }
    set result
} -result {1 1 1}

test parameters-incomplete {a missing, repeated or unknown name fails} -body {
    set path [file join $scratch incomplete.txt]
    set good [file join $scratch good.txt]
    model_blocks::write_parameters $good [sample_parameters]
    set text [read_text $good]
    write_text $path [regsub -line {^shaper_tau_z .*\n} $text ""]
    set missing [catch {model_blocks::read_parameters $path} message]
    set names [string match "*no parameter 'shaper_tau_z'*" $message]
    write_text $path "$text\nshaper_tau_z 1e-5\n"
    set repeated [catch {model_blocks::read_parameters $path}]
    write_text $path "$text\nshaper_tau_y 1e-5\n"
    set unknown [catch {model_blocks::read_parameters $path}]
    set written [catch {model_blocks::write_parameters $path [dict remove [sample_parameters] th_gain]}]
    list $missing $names $repeated $unknown $written
} -result {1 1 1 1 1}

test change-known {a 3 percent step in one gain and a halved time constant} -body {
    set old [sample_parameters]
    set new [dict replace $old shaper_gain [expr {1.03*[dict get $old shaper_gain]}]]
    lassign [model_blocks::largest_change $old $new] small small_name
    set new [dict replace $new shaper_tau_z [expr {0.5*[dict get $old shaper_tau_z]}]]
    lassign [model_blocks::largest_change $old $new] large large_name
    lassign [model_blocks::largest_change $new $old] back back_name
    list [near $small 2.913 0.01] $small_name [near $large 50.0 1e-9] $large_name [near $back 50.0 1e-9] $back_name
} -result {1 shaper_gain 1 shaper_tau_z 1 shaper_tau_z}

test change-sign {a parameter that changes sign counts in full, two zeros count as equal} -body {
    set old [dict replace [sample_parameters] off_level 0.0 th_offset -0.48]
    set same [lindex [model_blocks::largest_change $old $old] 0]
    set new [dict replace $old th_offset 0.48]
    list $same [model_blocks::largest_change $old $new]
} -result {0.0 {200.0 th_offset}}

test change-missing {a set without one parameter fails} -body {
    model_blocks::largest_change [sample_parameters] [dict remove [sample_parameters] csa_tau_gas]
} -returnCodes error -match glob -result {*new parameters have no 'csa_tau_gas'*}

test record-read {a record comes back as times and values, a garbled or missing one fails} -body {
    set path [file join $scratch record.txt]
    write_text $path "1e-6 0.5\n2e-6 0.75\n"
    set good [model_blocks::read_record $path]
    write_text $path "1e-6 0.5\n2e-6 x\n"
    set garbled [catch {model_blocks::read_record $path}]
    set missing [catch {model_blocks::read_record [file join $scratch none_record.txt]}]
    list $good $garbled $missing
} -result {{{1e-6 2e-6} {0.5 0.75}} 1 1}

# The model's own reader in Icarus
set image [file join $scratch channel_tb.vvp]
puts "compiling the model"
set compiled [catch {model_blocks::compile_channel [file normalize [file join $here ..]] $image} message]
if {$compiled} {
    puts "iverilog failed: $message"
}

# Run the model on a parameter file, as status and output
proc run_model {path {stop 1e-6}} {
    global image scratch
    set status [catch {exec vvp -n $image +model_parameters=$path +stop=$stop \
        +record=[file join $scratch record.txt] 2>@1} output]
    list $status $output
}

test model-compiles {the model and its testbench compile} -body {
    set compiled
} -result 0

test model-reads {the model runs on a whole file and sits at its baseline} -body {
    set path [file join $scratch model.txt]
    set parameters [sample_parameters]
    foreach {name value} {deconv_k0 0.45 deconv_k1 0.2 deconv_k2 0.35 shaper_tau_z 1e-5 th_gain 0.98
            th_offset -0.48 shaper_dc 0.8 off_level 0.0} {
        dict set parameters $name $value
    }
    model_blocks::write_parameters $path $parameters
    lassign [run_model $path 3e-6] status output
    set record [read_text [file join $scratch record.txt]]
    set off [lindex [split [string trim $record] \n] 0 1]
    set active [lindex [split [string trim $record] \n] end 1]
    list $status [near $off 0.0 1e-12] [near $active [expr {0.98*0.8 - 0.48}] 1e-9]
} -result {0 1 1}

test model-missing-file {the model stops on a missing file} -body {
    lassign [run_model [file join $scratch none.txt]] status output
    list $status [string match "*cannot open parameter file*" $output]
} -result {1 1}

test model-garbled {the model stops on a garbled line and on a missing name} -body {
    set good [file join $scratch good.txt]
    set path [file join $scratch model_bad.txt]
    model_blocks::write_parameters $good [sample_parameters]
    set text [read_text $good]
    write_text $path [regsub -line {^deconv_t1 .*$} $text {deconv_t1 0.5us}]
    lassign [run_model $path] garbled garbled_output
    write_text $path [regsub -line {^deconv_t1 .*\n} $text ""]
    lassign [run_model $path] missing missing_output
    list $garbled [string match "*is not 'name value'*" $garbled_output] \
        $missing [string match "*has no parameter 'deconv_t1'*" $missing_output]
} -result {1 1 1 1}

# Peak time of the model's output after a fast charge at 30 us, for one code
proc trim_peak {path code} {
    global image scratch
    set events [file join $scratch trim_events.txt]
    write_text $events "30e-6 50e-15 fast\n"
    set record_path [file join $scratch trim_record.txt]
    set arguments [list +model_parameters=$path +events=$events +stop=31e-6 +record=$record_path +record_from=29.5e-6]
    if {$code ne ""} { lappend arguments +tp_trim=$code }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        return [list error $output]
    }
    lassign [model_blocks::read_record $record_path] times values
    set best {}
    foreach t $times v $values {
        if {$t > 30e-6 && ($best eq "" || $v > $best)} {
            set best $v
            set when $t
        }
    }
    expr {($when - 30e-6)*1e9}
}

# Parameters whose shaper alone sets the pulse: 100 ns poles, the zero on the CSA's decay
proc trim_parameters {path} {
    set parameters [model_blocks::read_parameters [file join [file dirname [info script]] .. model parameters_tt.txt]]
    foreach {name value} {csa_rise_gas 1e-9 deconv_k0 1.0 deconv_k1 0.0 deconv_k2 0.0
            shaper_tau_d 100e-9 shaper_tau_1 100e-9 shaper_tau_2 100e-9} {
        dict set parameters $name $value
    }
    dict set parameters shaper_tau_z [dict get $parameters csa_tau_gas]
    model_blocks::write_parameters $path $parameters
}

test model-trim-scale {the code scales the shaper's poles, 200 ns at code 6 and by 1.72 and 0.52 at the ends} -body {
    set path [file join $scratch trim.txt]
    trim_parameters $path
    set nominal [trim_peak $path ""]
    set top [trim_peak $path 15]
    set bottom [trim_peak $path 0]
    list [near $nominal 200 8] [near [expr {$top/$nominal}] 1.72 0.04] [near [expr {$bottom/$nominal}] 0.52 0.03] \
        [expr {[trim_peak $path 6] == $nominal}]
} -result {1 1 1 1}

test model-trim-range {a code outside 0 to 15 stops the model} -body {
    set path [file join $scratch trim.txt]
    trim_parameters $path
    list [lindex [trim_peak $path 16] 0] [lindex [trim_peak $path -1] 0]
} -result {error error}

removeDirectory model_scratch
cleanupTests
