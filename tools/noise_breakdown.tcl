# Noise contributions by block and by device
#
# Usage: tclsh tools/noise_breakdown.tcl CONFIG CORNER [COUNT]
# Runs the noise bench through signoff sim at CORNER, reruns its deck with a
# per-device summary, and prints each block's and the COUNT largest devices'
# share of the output noise, also referred to both ENC definitions.
source [file join [file dirname [info script]] noise.tcl]

lassign $argv config corner count
if {$config eq "" || $corner eq ""} {
    puts stderr "usage: tclsh tools/noise_breakdown.tcl CONFIG CORNER ?COUNT?"
    exit 2
}
if {$count eq ""} {
    set count 25
}
set design [file rootname [file tail $config]]

# Run the bench for its figures and its deck
puts "noise_breakdown: running the noise bench at $corner"
catch {exec signoff sim $config noise --corner $corner --schematic 2>@1} output
puts $output
foreach name {out_noise_uv enc_e enc_fast_e} {
    if {![regexp "$name=(\[-0-9.eE+\]+)" $output -> figure($name)]} {
        error "noise_breakdown: the bench gave no $name"
    }
}
set source_dir [file join build signoff $design.sim.noise spec noise $corner]
foreach file {run.sp cells.spice} {
    if {![file exists [file join $source_dir $file]]} {
        error "noise_breakdown: no $file in $source_dir"
    }
}

# Copy the deck and ask for a summary of every device
set run_dir [file normalize [file join build noise_breakdown $corner]]
file delete -force $run_dir
file mkdir $run_dir
foreach file [glob -directory $source_dir *] {
    file copy $file $run_dir
}
set handle [open [file join $run_dir run.sp] r]
set deck [read $handle]
close $handle
set patched 0
set patched [regsub -line {^(noise v\(out\) inoise dec \d+ \S+ \S+)$} $deck {\1 1} deck]
if {$patched != 1 || [regsub {setplot noise2\n} $deck "setplot noise2\nprint all > contributions.txt\n" deck] != 1} {
    error "noise_breakdown: the deck's noise analysis is not in the expected form"
}
set handle [open [file join $run_dir run.sp] w]
puts -nonewline $handle $deck
close $handle
puts "noise_breakdown: rerunning the deck in $run_dir"
if {[catch {exec sh -c "cd $run_dir && ngspice -b run.sp > run.log 2>&1"} message]} {
    error "noise_breakdown: ngspice failed: $message"
}
set handle [open [file join $run_dir contributions.txt] r]
lassign [noise::contributions [read $handle] xchannel] total devices
close $handle

# Print by block and by device, in uV at out and in e- of both definitions
set event_e_per_uv [expr {$figure(enc_e)/$figure(out_noise_uv)}]
set delta_e_per_uv [expr {$figure(enc_fast_e)/$figure(out_noise_uv)}]
puts [format "total %.0f uV at out, enc_e %.0f e-, enc_fast_e %.0f e- (%s)" [expr {1e6*$total}] $figure(enc_e) $figure(enc_fast_e) $corner]
puts [format "%-28s %9s %9s %9s" block uV event_e delta_e]
foreach pair [noise::largest [noise::blocks $devices]] {
    lassign $pair name value
    set uv [expr {1e6*$value}]
    puts [format "%-28s %9.0f %9.0f %9.0f" $name $uv [expr {$uv*$event_e_per_uv}] [expr {$uv*$delta_e_per_uv}]]
}
puts [format "%-28s %9s %9s %9s %9s" device uV event_e delta_e flicker_uV]
foreach pair [lrange [noise::largest $devices] 0 [expr {$count - 1}]] {
    lassign $pair name value
    set uv [expr {1e6*$value}]
    set flicker [expr {1e6*[lindex [dict get $devices $name] 1]}]
    puts [format "%-28s %9.0f %9.0f %9.0f %9.0f" $name $uv [expr {$uv*$event_e_per_uv}] [expr {$uv*$delta_e_per_uv}] $flicker]
}
