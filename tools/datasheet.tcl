# Datasheet tables from a sign-off run
package require json
package require sha256
source [file join [file dirname [file normalize [info script]]] rows.tcl]

namespace eval sheet {
    variable corners {tt ss_cold ff_hot}
    variable sources {benches cells netlist rtl layout model flow signoff/laidecon.toml signoff/laidecon.limits.toml}

    # How the benches measure a figure, where the rows' own text leaves it out
    variable inl_line "largest deviation from the least-squares line through 21 charges evenly spread over the range, in percent of the line's span"
    variable figure_notes [list \
        power.pd_ua "power-down current with clk stopped" \
        inl_gas.inl_pct $inl_line \
        inl_si.inl_pct $inl_line]
}

# Read a generated file's lines after its header line
# A missing file or one that begins with another header fails.
proc sheet::read_lines {path what header} {
    if {![file exists $path]} {
        error "sheet: no $what '$path'"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne $header} {
        error "sheet: '$path' does not begin with the $what header"
    }
    lrange $lines 1 end
}

# Read spec/values.csv as a dict of row -> list of {where value unit netlist}
proc sheet::read_values {path} {
    set header "row,where,value,unit,netlist"
    set lines [read_lines $path values $header]
    set values [dict create]
    foreach line $lines {
        if {$line eq $header} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "sheet: unparsed line in '$path': '$line'"
        }
        lassign $fields row where value unit netlist
        if {![rows::is_number $value]} {
            error "sheet: value of $row at $where is not a number: '$value'"
        }
        if {$row eq "" || $where eq ""} {
            error "sheet: unparsed line in '$path': '$line'"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        error "sheet: '$path' holds no values"
    }
    return $values
}

# Read spec/table.md as a dict of row text -> {limit worst unit where status}
proc sheet::read_table {path} {
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    set lines [read_lines $path table $header]
    set table [dict create]
    foreach line $lines {
        if {$line eq $header || [regexp {^\|(---\|)+$} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {![string match |*| $line] || [llength $cells] != 8} {
            error "sheet: unparsed line in '$path': '$line'"
        }
        lassign $cells row limit worst unit where least greatest status
        if {[dict exists $table $row]} {
            error "sheet: '$path' holds the row '$row' twice"
        }
        dict set table $row [list $limit $worst $unit $where $status]
    }
    return $table
}

# Read the configuration's rows, the included limits first, in order, each
# as a dict of name, figure, about, unit and reason
proc sheet::spec_list {config} {
    set specs {}
    dict for {name entry} [rows::spec_entries $config] {
        lappend specs [dict merge [dict create name $name] $entry]
    }
    return $specs
}

# Format a figure with four significant digits at most, never in exponent form
proc sheet::number {value} {
    if {![rows::is_number $value]} {
        error "sheet: '$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Give the cell of one row at one corner from its values
# A corner with mismatch samples or extra conditions names them.
proc sheet::corner_cell {entries corner} {
    set plain {}
    set samples {}
    set extra {}
    foreach entry $entries {
        lassign $entry where value
        if {$where eq $corner} {
            lappend plain $value
        } elseif {[regexp "^$corner sample (\\d+)\$" $where -> index]} {
            lappend samples [list $index $value]
        } elseif {[regexp "^$corner (\\S.*)\$" $where -> condition]} {
            lappend extra [list $condition $value]
        }
    }
    if {[llength $plain] > 1} {
        error "sheet: two values at $corner"
    }
    if {[llength $plain] == 1 && [llength $samples] == 0 && [llength $extra] == 0} {
        return [number [lindex $plain 0]]
    }
    if {[llength $samples] > 0 && [llength $plain] == 0 && [llength $extra] == 0} {
        lassign [spread $samples] least greatest
        return "[number [lindex $least 1]] to [number [lindex $greatest 1]] ([llength $samples] samples)"
    }
    if {[llength $extra] == 1 && [llength $plain] == 0 && [llength $samples] == 0} {
        lassign [lindex $extra 0] condition value
        return "[number $value] ($condition)"
    }
    if {[llength $plain] + [llength $samples] + [llength $extra] == 0} {
        return ""
    }
    error "sheet: the values at $corner mix samples, conditions and plain values"
}

# Find the least and greatest of a list of {label value}
proc sheet::spread {pairs} {
    if {[llength $pairs] == 0} {
        error "sheet: a spread needs at least one value"
    }
    set least {}
    set greatest {}
    foreach pair $pairs {
        lassign $pair label value
        if {![rows::is_number $value]} {
            error "sheet: value of $label is not a number: '$value'"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least $pair
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest $pair
        }
    }
    list $least $greatest
}

# Read a figure that a bench printed as "name = value" in its run's logs
proc sheet::bench_figure {run_dir bench corner name} {
    set folder [file join $run_dir spec $bench $corner]
    set found {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $text] {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "sheet: $bench at $corner printed $name [llength $found] times in $folder"
    }
    set value [lindex $found 0]
    if {![rows::is_number $value]} {
        error "sheet: $bench at $corner printed $name as '$value'"
    }
    return $value
}

# Find a file that a bench wrote at a corner
proc sheet::run_file {run_dir bench corner name} {
    set path [file join $run_dir spec $bench $corner $name]
    if {![file exists $path]} {
        error "sheet: no $name from $bench at $corner in $run_dir"
    }
    return $path
}

# Replace the text between a named pair of markers
proc sheet::splice {text name body} {
    set begin ".. generated $name begin"
    set end ".. generated $name end"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        error "sheet: no single pair of markers for $name"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n\n$body\n\n[string range $text $last end]"
}

# Splice several blocks into a document, which must hold every one
proc sheet::splice_file {path blocks} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    dict for {name body} $blocks {
        set text [splice $text $name $body]
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Write a list-table, which may hold no empty cell
proc sheet::list_table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                error "sheet: an empty cell in the table '$title'"
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    join $lines \n
}

# Name a run by its date and commit, from its own files
# The sources that a run reads must be committed and unchanged since the
# run, so that the commit that last touched them names what was simulated.
proc sheet::describe_run {root run_dir} {
    variable sources
    set logs [concat [glob -nocomplain [file join $run_dir spec * * run.log]] [glob -nocomplain [file join $run_dir spec * * command.log]]]
    if {[llength $logs] == 0} {
        error "sheet: no run logs in $run_dir"
    }
    set times [lsort -integer [lmap log $logs {file mtime $log}]]
    set changed [exec git -C $root status --porcelain -- {*}$sources]
    if {$changed ne ""} {
        error "sheet: the sources hold uncommitted changes:\n$changed"
    }
    lassign [exec git -C $root log -1 {--format=%h %ct} -- {*}$sources] commit commit_time
    if {$commit_time > [lindex $times 0]} {
        error "sheet: the run in $run_dir is older than commit $commit, which changed its sources"
    }
    set date [clock format [lindex $times end] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set run [dict create commit $commit date $date]
    set report_path [file join $run_dir report.json]
    if {[file exists $report_path]} {
        set handle [open $report_path r]
        set report [json::json2dict [read $handle]]
        close $handle
        foreach key {name verdict inputs checks} {
            if {![dict exists $report $key]} {
                error "sheet: $report_path has no $key"
            }
        }
        check_inputs $root [dict get $report inputs]
        dict set run report $report
        dict set run text "``signoff run signoff/[dict get $report name].toml`` on the sources of commit $commit, whose last simulation ended $date (verdict [dict get $report verdict])"
    } else {
        set benches [lsort [lmap folder [glob -types d -directory [file join $run_dir spec] *] {file tail $folder}]]
        dict set run text "``signoff sim`` runs of the benches [join $benches {, }] on the sources of commit $commit, the last of which ended $date. These are single-bench runs, not a sign-off, and ``make datasheet`` writes the figures again from the last ``signoff run``"
    }
    return $run
}

# Check that the tracked inputs of a report are the files in the work tree
proc sheet::check_inputs {root inputs} {
    set checked 0
    dict for {path digest} $inputs {
        set normal [file normalize [file join $root $path]]
        set relative [string range $normal [string length [file normalize $root]]+1 end]
        if {[catch {exec git -C $root ls-files --error-unmatch -- $relative} message]} {
            continue
        }
        if {[sha2::sha256 -hex -filename $normal] ne $digest} {
            error "sheet: $relative has changed since the run"
        }
        incr checked
    }
    if {$checked == 0} {
        error "sheet: the report lists no tracked input"
    }
    return $checked
}

# Give a row's conditions: its about text, the bench's note on its figure,
# then the reason for fewer corners in brackets
proc sheet::conditions {spec notes} {
    set parts {}
    if {[dict get $spec about] ne ""} {
        lappend parts [dict get $spec about]
    }
    if {[dict exists $notes [dict get $spec figure]]} {
        lappend parts [dict get $notes [dict get $spec figure]]
    }
    set conditions [join $parts "; "]
    set reason [dict get $spec reason]
    if {$reason ne ""} {
        set conditions [expr {$conditions eq "" ? $reason : "$conditions ($reason)"}]
    }
    if {$conditions eq ""} {
        error "sheet: row [dict get $spec name] has neither about nor reason"
    }
    return $conditions
}

# Gather the rows of the electrical characteristics and those left open
# Every row of the configuration is measured in the run or stands in the
# pending list, and anything else fails.
proc sheet::characteristics {config run_dir pending_path} {
    variable corners
    variable figure_notes
    set design [file rootname [file tail $config]]
    set values [read_values [file join $run_dir spec values.csv]]
    set table [read_table [file join $run_dir spec table.md]]
    set judged [rows::spec_rows $config]
    set keys [rows::pending_keys $pending_path]
    set measured {}
    set open {}
    set definitions {}
    foreach spec [spec_list $config] {
        set name [dict get $spec name]
        lappend definitions [list $name "``[dict get $spec figure]``" [conditions $spec $figure_notes]]
        set key [expr {[dict get $spec about] ne "" ? [dict get $spec about] : $name}]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set status "not measured"
        if {[dict exists $table $key]} {
            lassign [dict get $table $key] limit worst unit where status
        }
        if {$status eq "not measured" || ![dict exists $values $name]} {
            if {![rows::listed $design $name $keys]} {
                error "sheet: row $name has no figure in $run_dir and is not pending"
            }
            lappend open [list $name [dict get $spec figure] {}]
            continue
        }
        if {![regexp {^(met|missed|measured)\M.*?( \(stretch\))?$} $status -> verdict stretch]} {
            error "sheet: status of $name not understood: '$status'"
        }

        # Fill one cell at each corner where the row is judged
        set row_corners [lindex [dict get $judged $name] 1]
        if {[llength $row_corners] == 0} {
            set row_corners $corners
        }
        set cells {}
        set marks {}
        foreach corner $corners {
            set cell [corner_cell [dict get $values $name] $corner]
            if {$corner ni $row_corners} {
                if {$cell ne ""} {
                    error "sheet: row $name has a value at $corner, where it is not judged"
                }
                lappend cells "not judged"
                continue
            }
            if {$cell eq ""} {
                error "sheet: row $name has no value at $corner"
            }
            lappend cells $cell
            lappend marks [rows::run_mark $run_dir $bench $corner]
        }
        set marks [lsort -unique $marks]
        if {[llength $marks] != 1} {
            error "sheet: row $name was simulated on different netlists ([join $marks {, }])"
        }
        if {$unit eq ""} {
            set unit none
        }
        set verdict [expr {$stretch ne "" ? "$verdict (stretch)" : $verdict}]
        if {$verdict eq "missed" && [rows::listed $design $name $keys]} {
            set verdict "missed (pending)"
        }
        lappend measured [list $name {*}$cells $limit $unit [lindex $marks 0] $verdict]
        if {[rows::listed $design $name $keys]} {
            lappend open [list $name [dict get $spec figure] "[number $worst] $unit at $where"]
        }
    }
    list $measured $open $definitions
}

# Give one bench figure at every corner as a table row
proc sheet::figure_row {run_dir label bench name unit} {
    variable corners
    set cells [list $label]
    set marks {}
    foreach corner $corners {
        lappend cells [number [bench_figure $run_dir $bench $corner $name]]
        lappend marks [rows::run_mark $run_dir $bench $corner]
    }
    set marks [lsort -unique $marks]
    if {[llength $marks] != 1} {
        error "sheet: $bench was simulated on different netlists ([join $marks {, }])"
    }
    list {*}$cells $unit [lindex $marks 0]
}

# Read the printed noise breakdown as {total_uv enc_e enc_fast_e corner {block uv event_e delta_e} ...}
proc sheet::read_breakdown {path} {
    if {![file exists $path]} {
        error "sheet: no noise breakdown '$path'"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^total (\S+) uV at out, enc_e (\S+) e-, enc_fast_e (\S+) e- \((\S+)\)$} $text -> total enc_e enc_fast corner]} {
        error "sheet: '$path' has no total line"
    }
    set blocks {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^block\s+uV\s+event_e\s+delta_e$} $line]} {
            set inside 1
        } elseif {[regexp {^device\s} $line]} {
            break
        } elseif {$inside} {
            if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> block uv event delta] || ![rows::is_number $uv]
                || ![rows::is_number $event] || ![rows::is_number $delta]} {
                error "sheet: unparsed line in '$path': '$line'"
            }
            lappend blocks [list $block $uv $event $delta]
        }
    }
    if {[llength $blocks] == 0} {
        error "sheet: '$path' lists no block"
    }
    list $total $enc_e $enc_fast $corner $blocks
}

# Build every generated block of the datasheet
proc sheet::blocks {root config run_dir pending_path breakdown_path breakdown_dir} {
    variable corners
    set run [describe_run $root $run_dir]
    set blocks [dict create]
    dict set blocks run "The tables of this section and the next come from [dict get $run text]."

    # Tabulate the rows of the specification
    lassign [characteristics $config $run_dir $pending_path] measured open definitions
    dict set blocks characteristics "[list_table "Electrical characteristics" \
        {Row tt ss_cold ff_hot Limit Unit Netlist Status} $measured]\n\n[list_table "Conditions of each row" {Row Figure Conditions} $definitions]"

    # Tabulate bench figures that no row judges
    set figures {}
    lappend figures [figure_row $run_dir "Gas event peaking time, nominal code" trim nominal_peak_ns ns]
    lappend figures [figure_row $run_dir "Solid-state gain, 100 fC, hold at 200 ns" event si_gain_mv_fc mV/fC]
    lappend figures [figure_row $run_dir "Gas-range full scale, 0 to 100 fC" inl_gas full_scale_mv mV]
    lappend figures [figure_row $run_dir "Solid-state full scale, 0 to 200 fC" inl_si full_scale_mv mV]
    lappend figures [figure_row $run_dir "Baseline 1 us after the peak, filter on" baseline at1us_pct "% of peak"]
    lappend figures [figure_row $run_dir "Woken output's movement over the last 10 us of the 60 us after ready" wake settle_drift_pct "% of full scale"]
    lappend figures [figure_row $run_dir "Baseline 1 us after the peak, filter bypassed" bypass at1us_pct "% of peak"]
    lappend figures [figure_row $run_dir "Output noise, track mode" noise out_noise_uv "uV rms"]
    lappend figures [figure_row $run_dir "Reference current" startup iref_ua uA]
    dict set blocks figures [list_table "Further bench figures" {Figure tt ss_cold ff_hot Unit Netlist} $figures]

    # Spread the peaking time and gain ratio over corners
    foreach {name bench} {nominal_peak_ns trim gain_ratio event} {
        set pairs {}
        foreach corner $corners {
            lappend pairs [list $corner [bench_figure $run_dir $bench $corner $name]]
        }
        set spread($name) [spread $pairs]
        set typical($name) [bench_figure $run_dir $bench tt $name]
    }
    lassign $spread(nominal_peak_ns) least greatest
    dict set blocks peaking "At the nominal code a gas event's shaper output peaks [number $typical(nominal_peak_ns)] ns after the event at tt, from [number [lindex $least 1]] ns at [lindex $least 0] to [number [lindex $greatest 1]] ns at [lindex $greatest 0] (trim bench, tracking channel)."
    lassign $spread(gain_ratio) least greatest
    dict set blocks gain_ratio "Before any trim, the gas range's gain is [number $typical(gain_ratio)] times the solid-state range's at tt, from [number [lindex $least 1]] at [lindex $least 0] to [number [lindex $greatest 1]] at [lindex $greatest 0] (event bench, each range held at its own peaking time)."

    # Tabulate the noise by block
    lassign [read_breakdown $breakdown_path] total enc_e enc_fast corner rows
    set mark [rows::netlist_mark [file join $breakdown_dir cells.spice]]
    set contributions [file join $breakdown_dir contributions.txt]
    if {![file exists $contributions]} {
        error "sheet: no $contributions"
    }
    set when [clock format [file mtime $contributions] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set table_rows {}
    foreach row $rows {
        lassign $row block uv event delta
        lappend table_rows [list $block [number $uv] [number $event] [number $delta]]
    }
    dict set blocks noise_breakdown "[list_table "Noise at out by block, $corner" {Block "uV rms at out" "enc_e share (e-)" "enc_fast_e share (e-)"} $table_rows]\n\nThe blocks add in quadrature to [number $total] uV rms, which is [number $enc_e] e- of enc_e and [number $enc_fast] e- of enc_fast_e. These figures come from ``make noise-breakdown CORNER=$corner`` on the sources of commit [dict get $run commit], run $when on the $mark netlist."

    # List the rows left open
    set open_rows {}
    foreach row $open {
        lassign $row name figure found
        if {$found eq ""} {
            set found "not measured"
        }
        lappend open_rows [list $name "``$figure``" $found]
    }
    if {[llength $open_rows] == 0} {
        dict set blocks open "No row of the specification is open."
    } else {
        dict set blocks open [list_table "Rows open in the pending list" {Row Figure "In this run"} $open_rows]
    }
    dict set blocks pending [pending_table $pending_path]
    return $blocks
}

# Tabulate every entry of the pending list with its reason
proc sheet::pending_table {path} {
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "sheet: unparsed line in '$path': '$line'"
        }
        lappend rows [list "``$key``" $reason]
    }
    close $handle
    if {[llength $rows] == 0} {
        return "The pending list is empty."
    }
    list_table "Pending list" {Key Reason} $rows
}

proc sheet::main {root config run_dir pending breakdown_log breakdown_dir document} {
    puts "datasheet: reading $run_dir"
    set blocks [blocks $root $config $run_dir $pending $breakdown_log $breakdown_dir]
    splice_file $document $blocks
    puts "datasheet: wrote [dict size $blocks] blocks into $document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh tools/datasheet.tcl CONFIG RUN_DIR PENDING BREAKDOWN_LOG BREAKDOWN_DIR DOCUMENT"
        exit 2
    }
    sheet::main [pwd] {*}$argv
}
