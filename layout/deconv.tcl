# Deconvolution filter core

# Device sizes, as in cells/deconv.sch
#
# W is the total width and nf the finger count of the schematic device, so
# a split into matched units keeps the same total. Terminals are in the
# order of the netlist: drain gate source body for MOS, plus minus body for
# resistors, top plate then bottom plate for capacitors.
set device_table {
    MB0   pfet_01v8_lvt   2     1     1  {ib_dec ib_dec vdd vdd}
    MB1   pfet_01v8_lvt   6.4   1     1  {tail ib_dec vdd vdd}
    MB2   pfet_01v8_lvt   6.4   1     1  {out pg vdd vdd}
    MB3   pfet_01v8_lvt   0.42  1     1  {nbias ib_dec vdd vdd}
    MB4   nfet_01v8       8     4     1  {nbias nbias vss vss}
    M1    pfet_01v8_lvt   24    0.5   4  {dm sum tail tail}
    M2    pfet_01v8_lvt   24    0.5   4  {stage1 vref_dec tail tail}
    M3    nfet_01v8_lvt   12    1     2  {dm dm s3 vss}
    M4    nfet_01v8_lvt   12    1     2  {stage1 dm s4 vss}
    M5    nfet_01v8       12    1     2  {out stage1 vss vss}
    SCBN  nfet_01v8_lvt   0.42  0.15  1  {cb bypass cz vss}
    SCBP  pfet_01v8_lvt   0.42  0.35  1  {cb bypass_b cz vdd}
    ML1   pfet_01v8_lvt   0.42  1     1  {leak leak out vdd}
    ML2   pfet_01v8_lvt   0.42  1     1  {leak leak sum vdd}
    MI1A  nfet_01v8_lvt   20    4     2  {d1 out s1a vss}
    MI1B  nfet_01v8_lvt   20    4     2  {lp1 lp1 s1b vss}
    MT1A  nfet_01v8       16    4     1  {s1a nbias vss vss}
    MT1B  nfet_01v8       16    4     1  {s1b nbias vss vss}
    MP1A  pfet_01v8_lvt   20    4     2  {d1 d1 vdd vdd}
    MP1B  pfet_01v8_lvt   19.75 4     2  {lp1 d1 vdd vdd}
    SL1N  nfet_01v8_lvt   0.42  0.15  1  {lp1 bypass_b k1 vss}
    SL1P  pfet_01v8_lvt   0.42  0.35  1  {lp1 bypass k1 vdd}
    SO1N  nfet_01v8_lvt   0.42  0.15  1  {out bypass k1 vss}
    SO1P  pfet_01v8_lvt   0.42  0.35  1  {out bypass_b k1 vdd}
    SC1N  nfet_01v8_lvt   0.42  4     1  {lp1 clamp out vss}
    SC1P  pfet_01v8_lvt   0.42  4     1  {lp1 clamp_b out vdd}
    MI2A  nfet_01v8_lvt   20    4     2  {d2 out s2a vss}
    MI2B  nfet_01v8_lvt   20    4     2  {lp2 lp2 s2b vss}
    MT2A  nfet_01v8       8     4     1  {s2a nbias vss vss}
    MT2B  nfet_01v8       8     4     1  {s2b nbias vss vss}
    MP2A  pfet_01v8_lvt   20    4     2  {d2 d2 vdd vdd}
    MP2B  pfet_01v8_lvt   19.65 4     2  {lp2 d2 vdd vdd}
    SL2N  nfet_01v8_lvt   0.42  0.15  1  {lp2 bypass_b k2 vss}
    SL2P  pfet_01v8_lvt   0.42  0.35  1  {lp2 bypass k2 vdd}
    SO2N  nfet_01v8_lvt   0.42  0.15  1  {out bypass k2 vss}
    SO2P  pfet_01v8_lvt   0.42  0.35  1  {out bypass_b k2 vdd}
    SC2N  nfet_01v8_lvt   0.42  4     1  {lp2 clamp out vss}
    SC2P  pfet_01v8_lvt   0.42  4     1  {lp2 clamp_b out vdd}
    MRC1  nfet_01v8       0.5   20    1  {out vdd rcm vss}
    MRC2  nfet_01v8       0.5   20    1  {rcm vdd mid vss}
    SCSN  nfet_01v8_lvt   0.42  0.15  1  {mid clamp sum vss}
    SCSP  pfet_01v8_lvt   0.42  0.35  1  {mid clamp_b sum vdd}
    MIC1  pfet_01v8       1     0.15  1  {clamp_b clamp vdd vdd}
    MIC2  nfet_01v8       0.5   0.15  1  {clamp_b clamp vss vss}
    MIB1  pfet_01v8       1     0.15  1  {bypass_b bypass vdd vdd}
    MIB2  nfet_01v8       0.5   0.15  1  {bypass_b bypass vss vss}
    MRQ   pfet_01v8       0.5   20    1  {pg vss ib_dec vdd}
    SPG   pfet_01v8_lvt   0.42  0.35  1  {pg clamp_b ib_dec vdd}
    RZ    res_high_po_0p35  0.35  22    2   {out cz vss}
    RS3   res_high_po_0p35  0.35  22    4   {vss s3 vss}
    RS4   res_high_po_0p35  0.35  22    4   {vss s4 vss}
    RT1   res_high_po_0p35  0.35  510   20  {s1b s1a vss}
    RT2   res_high_po_0p35  0.35  1200  50  {s2b s2a vss}
    CC    cap_mim_m3_1    11    11    1  {stage1 cz}
    CCB   cap_mim_m3_1    10    10    1  {stage1 cb}
    CQ    cap_mim_m3_1    20    20    1  {stage1 pg}
    CT1   cap_mim_m3_1    4.3   4.3   27 {lp1 vss}
    CT2   cap_mim_m3_1    4.3   4.3   126 {lp2 vss}
}

# For a resistor the fifth column is its count of equal segments in series,
# and for a capacitor its count of units. A resistor split into units in the
# row order is drawn as units in series, each with its share of segments.

# Matched groups and their order along the row
#
# A name that appears k times in a group is split into k equal units.
#
# The section switches sit next to the summing array, so that k1 and k2
# stay short.
set row_order {
    {MB0 MB3 MB1 MB2} {MB4} {M1 M2 M2 M1} {M3 M4 M4 M3} {RS3 RS4 RS4 RS3} {M5}
    {MIC1} {MIC2} {MIB1} {MIB2} {SCBN} {SCBP} {ML1} {ML2} {SCSN} {SCSP}
    {MRC1} {MRC2} {MRQ} {SPG} {CC} {CCB} {CQ} {RZ}
    {MI1A MI1B MI1B MI1A} {MT1A MT1B MT1B MT1A}
    {MP1A MP1B MP1B MP1A} {RT1} {CT1}
    {SC1N} {SC1P} {SO1N} {SO1P} {SL1N} {SL1P}
    {input_array}
    {SL2N} {SL2P} {SO2N} {SO2P} {SC2N} {SC2P}
    {CT2} {RT2} {MP2A MP2B MP2B MP2A}
    {MT2A MT2B MT2B MT2A} {MI2A MI2B MI2B MI2A}
}

# Channel tracks from the top, high-impedance nets between quiet ones
set track_order {
    vdd vss sum bypass k1 clamp lp1 bypass_b k2 clamp_b lp2 ib_dec
    in vref_dec out nbias stage1 leak mid rcm
}

# Summing array of 4.3 um units, top plates on sum
#
# A is Cin (26, bottom on in), B is CK0 (12, out), C is CK1 (5, k1) and
# D is CK2 (9, k2). Every unit has its mirror image through the centre,
# except the odd pair C and D in the middle column. A ring of dummies
# surrounds the map.
set array_map {
    ABADACBAADABA
    ABADABCACADAB
    BADACADBADABA
    ABADAABCADABA
}
set array_nets {A in B out C k1 D k2}
set unit_side 4.3

# Rows of the CT1 and CT2 arrays
set array_rows {CT1 3 CT2 7}

set ports {in out clamp bypass ib_dec vref_dec vdd vss}
set top deconv

# Output folder
if {![info exists out_dir]} {set out_dir build/layout}
file mkdir $out_dir
set cell_dir [file join $out_dir cells]
file mkdir $cell_dir

# Grid and rules in um
set grid 0.005
set track_pitch 1.2
set track_width 0.4
set element_gap 1.6

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value/$grid)*$grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half_x half_y} {
    rect $layer [expr {$x-$half_x}] [expr {$y-$half_y}] [expr {$x+$half_x}] [expr {$y+$half_y}]
}

# Draw vias with their metal enclosures
proc via {kind x y} {
    switch $kind {
        mcon {
            square li $x $y 0.085 0.085
            square viali $x $y 0.085 0.085
            square m1 $x $y 0.145 0.145
        }
        via1 {
            square via1 $x $y 0.13 0.13
            square m1 $x $y 0.13 0.17
            square m2 $x $y 0.13 0.17
        }
        via1_wide {
            square via1 $x $y 0.13 0.13
            square m1 $x $y 0.17 0.13
            square m2 $x $y 0.17 0.13
        }
        via2 {
            square via2 $x $y 0.14 0.14
            square m2 $x $y 0.14 0.19
            square m3 $x $y 0.18 0.18
        }
        via3 {
            square via3 $x $y 0.16 0.16
            square m3 $x $y 0.21 0.21
            square m4 $x $y 0.21 0.21
        }
    }
}

# Read the rectangles of some layers from a saved cell, in um
#
# The kit's generators label no terminals, so their metal is read back from
# the saved cell, whose coordinates are in grid steps of 5 nm.
proc cell_rects {cell layers} {
    global cell_dir grid
    set file [open [file join $cell_dir $cell.mag]]
    set layer ""
    set rects {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a*$grid}] [expr {$b*$grid}] [expr {$c*$grid}] [expr {$d*$grid}]]
        }
    }
    close $file
    return $rects
}

proc find_root {i} {
    upvar parent parent
    while {$parent($i) != $i} {set i $parent($i)}
    return $i
}

# Merge touching rectangles into groups, as bounding boxes
proc rect_groups {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] a1 b1 c1 d1
        for {set j [expr {$i+1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] a2 b2 c2 d2
            if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                set parent([find_root $i]) [find_root $j]
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root [find_root $i]
        lassign [lindex $rects $i] a b c d
        if {[dict exists $boxes $root]} {
            lassign [dict get $boxes $root] x1 y1 x2 y2
            dict set boxes $root [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        } else {
            dict set boxes $root [list $a $b $c $d]
        }
    }
    return [dict values $boxes]
}

# Generate one kit device into its own cell
proc make_cell {name gencell params} {
    global cell_dir cell_bbox cell_fixed
    if {[info exists cell_bbox($name)]} return
    set parameters [dict merge [sky130::sky130_fd_pr__${gencell}_defaults] $params]
    set parameters [sky130::sky130_fd_pr__${gencell}_check $parameters]
    load $name -silent
    box values 0 0 0 0
    units internal
    sky130::sky130_fd_pr__${gencell}_draw $parameters
    units microns
    property library sky130
    property gencell sky130_fd_pr__$gencell
    property parameters $parameters
    select top cell
    set cell_bbox($name) [box values]
    set cell_fixed($name) [lrange $cell_bbox($name) 0 1]
    if {![catch {property FIXED_BBOX} fixed] && $fixed ne ""} {
        set cell_fixed($name) [lrange $fixed 0 1]
    }
    cellname filepath $name $cell_dir
    save
}

proc cell_width {cell} {
    global cell_bbox
    lassign $cell_bbox($cell) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Place a cell with its lower left corner at x y, and return its origin
#
# getcell puts the corner of the fixed box, which can be smaller than the
# drawn one, at the box corner, so the offset between the two is added.
proc place {name cell x y} {
    global top
    load $top
    put $cell $x $y
    identify $name
    return [cell_origin $cell $x $y]
}

proc put {cell x y} {
    global cell_bbox cell_fixed
    lassign $cell_bbox($cell) bx1 by1
    lassign $cell_fixed($cell) fx1 fy1
    set ax [on_grid [expr {$x + $fx1 - $bx1}]]
    set ay [on_grid [expr {$y + $fy1 - $by1}]]
    box values ${ax}um ${ay}um ${ax}um ${ay}um
    getcell $cell
}

proc cell_origin {cell x y} {
    global cell_bbox
    lassign $cell_bbox($cell) bx1 by1
    return [list [expr {$x - $bx1}] [expr {$y - $by1}]]
}

# Record a terminal: a point on a layer where a stub to the channel starts
proc terminal {net layer x y} {
    global terminals
    lappend terminals [list $net $layer [on_grid $x] [on_grid $y]]
}

# MOS unit: stubs from the strips, the gate and the guard ring
proc draw_mos {name model w l nf nets x} {
    global cell_bbox
    set cell [string map {. p} "${model}_w${w}_l${l}_nf${nf}"]
    make_cell $cell $model [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100]
    lassign [place $name $cell $x 0] ox oy
    lassign $nets drain gate source body

    set groups [rect_groups [cell_rects $cell {metal1 viali}]]
    set ring [lindex [lsort -real -index 1 $groups] 0]
    set strips {}
    set gates {}
    foreach group $groups {
        if {$group eq $ring} continue
        lassign $group x1 y1 x2 y2
        if {$y2 - $y1 >= 0.35} {lappend strips $group} else {lappend gates $group}
    }
    set strips [lsort -real -index 0 $strips]

    # Source and drain strips alternate
    set index 0
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        set xc [expr {$ox + ($x1+$x2)/2}]
        set yv [expr {$oy + $y1 + 0.17}]
        via via1 $xc $yv
        if {$index % 2} {set net $drain} else {set net $source}
        terminal $net m2 $xc $yv
        incr index
    }

    # Join the gate contacts, then jog left of the cell
    set gx1 1e9; set gy1 1e9; set gx2 -1e9; set gy2 -1e9
    foreach group $gates {
        lassign $group x1 y1 x2 y2
        set gx1 [expr {min($gx1,$x1)}]; set gy1 [expr {min($gy1,$y1)}]
        set gx2 [expr {max($gx2,$x2)}]; set gy2 [expr {max($gy2,$y2)}]
    }
    rect m1 [expr {$ox+$gx1}] [expr {$oy+$gy1}] [expr {$ox+$gx2}] [expr {$oy+$gy2}]
    set gxv [expr {$ox + min($gx1 + 0.17, ($gx1+$gx2)/2)}]
    set gyv [expr {$oy + ($gy1+$gy2)/2}]
    via via1_wide $gxv $gyv
    lassign $cell_bbox($cell) bx1
    set xjog [expr {$ox + $bx1 - 0.35}]
    rect m2 [expr {$xjog-0.1}] [expr {$gyv-0.1}] $gxv [expr {$gyv+0.1}]
    terminal $gate m2 $xjog $gyv

    # Body through the guard ring, right of the cell
    body_jog $ring $body $ox $oy $cell
    return [cell_width $cell]
}

proc body_jog {ring net ox oy cell} {
    global cell_bbox
    lassign $ring x1 y1 x2 y2
    set xv [expr {$ox + $x2 - 0.13}]
    set yv [expr {$oy + ($y1+$y2)/2}]
    via via1 $xv $yv
    set xjog [expr {$ox + [lindex $cell_bbox($cell) 2] + 0.35}]
    rect m2 $xv [expr {$yv-0.1}] [expr {$xjog+0.1}] [expr {$yv+0.1}]
    terminal $net m2 $xjog $yv
}

# Poly resistor: equal segments joined in series, both ends at the bottom
proc draw_resistor {name length segments nets x} {
    global cell_bbox
    set l [on_grid [expr {double($length)/$segments}]]
    set cell [string map {. p} "res_high_po_0p35_l${l}_n$segments"]
    make_cell $cell res_high_po_0p35 [list l $l nx $segments viagb 100]
    lassign [place $name $cell $x 0] ox oy
    lassign $nets plus minus body

    set groups [rect_groups [cell_rects $cell {metal1 viali}]]
    set ring [lindex [lsort -real -index 1 $groups] 0]
    set tops {}
    set bottoms {}
    foreach group $groups {
        if {$group eq $ring} continue
        if {[lindex $group 1] > 0} {lappend tops $group} else {lappend bottoms $group}
    }
    set tops [lsort -real -index 0 $tops]
    set bottoms [lsort -real -index 0 $bottoms]

    # Bridge the heads in turn, top then bottom
    for {set i 0} {$i < $segments - 1} {incr i} {
        if {$i % 2} {set heads $bottoms} else {set heads $tops}
        lassign [lindex $heads $i] x1 y1
        lassign [lindex $heads [expr {$i+1}]] - - x2 y2
        rect m1 [expr {$ox+$x1}] [expr {$oy+$y1}] [expr {$ox+$x2}] [expr {$oy+$y1+0.4}]
    }

    # Both ends on the bottom heads
    foreach head [list [lindex $bottoms 0] [lindex $bottoms end]] net [list $plus $minus] {
        lassign $head x1 y1 x2 y2
        set xc [expr {$ox + ($x1+$x2)/2}]
        set yv [expr {$oy + $y1 + 0.6}]
        via via1 $xc $yv
        terminal $net m2 $xc $yv
    }
    body_jog $ring $body $ox $oy $cell
    return [cell_width $cell]
}

# One MIM capacitor: top plate and bottom tab, both on metal 4
proc draw_mim {name w l nets x} {
    global cell_bbox
    set cell [string map {. p} "cap_mim_m3_1_w${w}_l${l}"]
    make_cell $cell cap_mim_m3_1 [list w $w l $l]
    lassign [place $name $cell $x 0] ox oy
    lassign $nets plate bottom
    set groups [lsort -real -index 0 [rect_groups [cell_rects $cell {metal4}]]]
    lassign [lindex $groups 0] x1 y1 x2 y2
    set xc [expr {$ox + ($x1+$x2)/2}]
    rect m4 [expr {$xc-0.3}] [expr {$oy+$y1+0.3}] [expr {$xc+0.3}] [expr {$oy+$y1-0.5}]
    terminal $plate m4 $xc [expr {$oy+$y1-0.5}]
    lassign [lindex $groups end] x1 y1 x2 y2
    terminal $bottom m4 [expr {$ox + ($x1+$x2)/2}] [expr {$oy+$y1}]
    return [cell_width $cell]
}

# Substrate ring of tap and local interconnect, tied to vss at one corner
proc guard_ring {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 [expr {$y1+0.6}]
    rect ptap $x1 [expr {$y2-0.6}] $x2 $y2
    rect ptap $x1 $y1 [expr {$x1+0.6}] $y2
    rect ptap [expr {$x2-0.6}] $y1 $x2 $y2
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.6}] $x1 [expr {$y2-0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1+0.6}] $y2 [expr {$x2-0.6}] $y1 $x2 $y2] {
        rect li [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
        rect psc [expr {$a+0.215}] [expr {$b+0.215}] [expr {$c-0.215}] [expr {$d-0.215}]
    }
    set xt [expr {$x2-0.3}]
    set yt [expr {$y1+0.3}]
    via mcon $xt $yt
    via via1 $xt $yt
    terminal vss m2 $xt $yt
}

# Array of equal units from one generator call, every top on one net
proc draw_unit_array {name count nets x} {
    global cell_bbox unit_side array_rows
    set rows [dict get $array_rows $name]
    set columns [expr {$count / $rows}]
    set cell "cap_mim_m3_1_array_${columns}x$rows"
    make_cell $cell cap_mim_m3_1 [list w $unit_side l $unit_side nx $columns ny $rows]
    lassign $cell_bbox($cell) bx1 by1 bx2 by2
    set ox [expr {$x + 1.5 - $bx1}]
    set oy [expr {2.0 - $by1}]
    place $name $cell [expr {$x + 1.5}] 2.0
    lassign $nets plate bottom

    # Join the bottom plates by short metal 3 bridges
    #
    # A sheet under the whole array would add the top-plate straps' overlap
    # to CT1 and CT2, so each row is bridged across its gaps and the rows
    # are joined under the bottom-plate via columns.
    set plates [lsort -real -index 0 [lsort -real -index 1 [rect_groups [cell_rects $cell {metal3}]]]]
    foreach p $plates {
        lassign $p a b c d
        foreach q $plates {
            lassign $q e f g h
            if {$f == $b && $e > $c && $e - $c < 3.0} {
                set yc [expr {$oy + ($b+$d)/2}]
                rect m3 [expr {$ox+$c-0.1}] [expr {$yc-0.4}] [expr {$ox+$e+0.1}] [expr {$yc+0.4}]
            }
            if {$e == $a && $f > $d && $f - $d < 3.0} {
                rect m3 [expr {$ox+$c-0.7}] [expr {$oy+$d-0.1}] [expr {$ox+$c-0.1}] [expr {$oy+$f+0.1}]
            }
        }
    }
    set px1 1e9; set py1 1e9
    foreach p $plates {
        set px1 [expr {min($px1,[lindex $p 0])}]
        set py1 [expr {min($py1,[lindex $p 1])}]
    }
    rect m3 [expr {$ox+$px1}] [expr {$oy+$py1-1.0}] [expr {$ox+$px1+0.8}] [expr {$oy+$py1+0.1}]
    set xv [expr {$ox+$px1+0.4}]
    set yv [expr {$oy+$py1-0.6}]
    via via2 $xv $yv
    terminal $bottom m2 $xv $yv

    # Join the top-plate columns below the array
    #
    # The bottom-plate via columns reach the cell edge too, so only the
    # wide groups, which hold the top plates, get a strap down to the bus.
    set columns_x {}
    foreach group [rect_groups [cell_rects $cell {metal4}]] {
        lassign $group a b c d
        if {$c - $a > 2.0} {lappend columns_x [expr {$ox + ($a+$c)/2}]}
    }
    set columns_x [lsort -real $columns_x]
    foreach xc $columns_x {
        rect m4 [expr {$xc-0.25}] [expr {$oy+$by1-0.5}] [expr {$xc+0.25}] [expr {$oy+$by1+0.3}]
    }
    set sx1 [expr {[lindex $columns_x 0] - 0.25}]
    set sx2 [expr {[lindex $columns_x end] + 0.25}]
    rect m4 $sx1 [expr {$oy+$by1-1.2}] $sx2 [expr {$oy+$by1-0.5}]
    terminal $plate m4 [expr {($sx1+$sx2)/2}] [expr {$oy+$by1-1.2}]

    guard_ring [expr {$x}] 0 [expr {$x+($bx2-$bx1)+3.0}] [expr {($by2-$by1)+4.0}]
    return [expr {$x+($bx2-$bx1)+3.0}]
}

# Common-centroid summing array with its dummy ring
proc draw_input_array {x} {
    global array_map array_nets unit_side cell_bbox top
    set cell "cap_mim_m3_1_unit"
    make_cell $cell cap_mim_m3_1 [list w $unit_side l $unit_side]
    lassign $cell_bbox($cell) bx1 by1 bx2 by2
    set groups [lsort -real -index 0 [rect_groups [cell_rects $cell {metal4}]]]
    lassign [lindex $groups 0] tx1 ty1 tx2 ty2
    lassign [lindex $groups end] kx1 ky1 kx2 ky2
    set tab_x [expr {($tx1+$tx2)/2}]
    load $top

    set rows [expr {[llength $array_map] + 2}]
    set columns [expr {[string length [lindex $array_map 0]] + 2}]
    set pitch_x [expr {$bx2-$bx1+1.3}]
    set step 0.9
    set gap 5.8
    set pitch_y [expr {$by2-$by1+$gap}]
    set bottom_nets {k1 vss k2 in out}

    # Collectors left of the units, one per bottom net, and one for sum
    set left [expr {$x + 1.5}]
    set collector_x {}
    foreach net $bottom_nets {
        lappend collector_x [expr {$left + 0.3 + 0.6*[llength $collector_x]}]
    }
    set sum_x [expr {$left + 0.3 + 0.6*[llength $bottom_nets] + 0.6}]
    set x0 [expr {$sum_x + 1.0 - $bx1}]
    set y_low 3.0
    set y0 [expr {$y_low + $gap + ($rows-1)*$pitch_y - $by1}]

    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$y0 - $r*$pitch_y}]
        set track_top [expr {$cy + $by1 - 0.8}]
        array unset reach
        for {set c 0} {$c < $columns} {incr c} {
            set cx [expr {$x0 + $c*$pitch_x}]
            set letter ""
            if {$r > 0 && $r < $rows-1 && $c > 0 && $c < $columns-1} {
                set letter [string index [lindex $array_map [expr {$r-1}]] [expr {$c-1}]]
            }
            set bottom [expr {$letter eq "" ? "vss" : [dict get $array_nets $letter]}]
            put $cell [expr {$cx+$bx1}] [expr {$cy+$by1}]
            identify "C${r}_$c"

            # Bottom plate down to its track
            set k [lsearch $bottom_nets $bottom]
            set ty [expr {$track_top - $step*$k}]
            set reach($bottom) [expr {$cx+$tab_x+0.2}]
            rect m3 [expr {$cx+$tab_x-0.2}] [expr {$cy+$by1+0.1}] [expr {$cx+$tab_x+0.2}] $ty
            via via2 [expr {$cx+$tab_x}] $ty

            if {$letter eq ""} {
                # Dummy: top plate joined to its own bottom tab
                rect m4 [expr {$cx+$tx2-0.5}] [expr {$cy-0.3}] [expr {$cx+$kx2}] [expr {$cy+0.3}]
            } else {
                # Active: top plate up to the sum bus above the row
                set bus_y [expr {$cy + $by2 + $gap/2}]
                rect m4 [expr {$cx+$tab_x-0.3}] [expr {$cy+$ty2-0.5}] [expr {$cx+$tab_x+0.3}] [expr {$bus_y+0.3}]
            }
        }

        # Bottom-plate tracks of this row, each as far as its last unit
        #
        # A full-width track on k1 or k2 would add its wiring to CT1 or CT2
        # through the closed section switch.
        set k 0
        foreach net $bottom_nets xc $collector_x {
            set ty [expr {$track_top - $step*$k}]
            incr k
            if {![info exists reach($net)]} continue
            rect m2 [expr {$xc-0.1}] [expr {$ty-0.1}] $reach($net) [expr {$ty+0.1}]
            via via1 $xc $ty
        }

        # Sum bus above every active row
        if {$r > 0 && $r < $rows-1} {
            set bus_y [expr {$cy + $by2 + $gap/2}]
            rect m4 [expr {$sum_x-0.3}] [expr {$bus_y-0.3}] [expr {$x0+($columns-2)*$pitch_x+$tab_x+0.3}] [expr {$bus_y+0.3}]
        }
    }

    # Collectors down to the channel side
    set y_top [expr {$y0 + $by2}]
    set y_bus_high [expr {$y0 - $pitch_y + $by2 + $gap/2}]
    rect m4 [expr {$sum_x-0.3}] [expr {$y_bus_high+0.3}] [expr {$sum_x+0.3}] -0.6
    terminal sum m4 $sum_x -0.6
    foreach net $bottom_nets xc $collector_x {
        rect m1 [expr {$xc-0.1}] -0.6 [expr {$xc+0.1}] [expr {$y0 + $by1 - 0.8 + 0.1}]
        via via1 $xc -0.6
        terminal $net m2 $xc -0.6
    }

    set right [expr {$x0 + ($columns-1)*$pitch_x + $bx2 + 1.0}]
    guard_ring $x 0.4 $right [expr {$y_top + 1.5}]
    return $right
}

# Parse the device table
set devices [dict create]
foreach {name model w l nf nets} $device_table {
    dict set devices $name [list $model $w $l $nf $nets]
}

# Append any device that the row order leaves out
set placed [concat {*}$row_order]
dict for {name value} $devices {
    if {[lsearch -exact $placed $name] < 0} {
        puts "layout: $name is not in the row order, placed at the end"
        lappend row_order [list $name]
    }
}

# Start the top cell
load $top -silent
set terminals {}
set x 0.0

foreach group $row_order {
    foreach name $group {
        if {$name eq "input_array"} {
            puts "layout: summing array at x [format %.2f $x]"
            set x [expr {[draw_input_array $x] + $element_gap}]
            continue
        }
        lassign [dict get $devices $name] model w l nf nets
        set units [llength [lsearch -all -exact $group $name]]
        set inst $name
        if {$units > 1} {
            incr unit_count($name)
            set inst "${name}_$unit_count($name)"
        }
        switch -glob $model {
            res_* {
                # Split a matched resistor into units in series
                if {$units > 1} {
                    set index $unit_count($name)
                    lassign $nets plus minus body
                    set low [expr {$index == 1 ? $plus : "[string tolower $name]_[expr {$index-1}]"}]
                    set high [expr {$index == $units ? $minus : "[string tolower $name]_$index"}]
                    set segments [expr {$nf / $units}]
                    puts "layout: $inst, $segments segments from $low to $high"
                    set right [draw_resistor $inst [expr {double($l)/$units}] $segments [list $low $high $body] $x]
                } else {
                    puts "layout: $name, $nf segments"
                    set right [draw_resistor $inst $l $nf $nets $x]
                }
            }
            cap_* {
                if {$nf > 1} {
                    puts "layout: $name, array of $nf units at x [format %.2f $x]"
                    set x [expr {[draw_unit_array $inst $nf $nets $x] + $element_gap}]
                    continue
                }
                puts "layout: $name"
                set right [draw_mim $inst $w $l $nets $x]
            }
            default {
                set fingers [expr {max($nf, $units)}]
                set finger_w [on_grid [expr {double($w)/$fingers}]]
                set unit_nf [expr {$fingers / $units}]
                puts "layout: $inst, w $finger_w l $l nf $unit_nf"
                set right [draw_mos $inst $model $finger_w $l $unit_nf $nets $x]
            }
        }
        set x [expr {$x + $right + $element_gap}]
    }
}

# Check that no two stubs on one layer crowd each other
set previous {}
foreach t [lsort -real -index 2 $terminals] {
    lassign $t net layer tx
    if {[dict exists $previous $layer]} {
        lassign [dict get $previous $layer] other ox
        if {$tx - $ox < [dict get {m2 0.42 m4 0.72} $layer] && $net ne $other} {
            error "stubs of $other and $net are [expr {$tx - $ox}] um apart at x $tx"
        }
    }
    dict set previous $layer [list $net $tx]
}

# Channel of metal 3 tracks below the row, one per net
load $top
set used {}
foreach t $terminals {
    if {[lsearch $used [lindex $t 0]] < 0} {lappend used [lindex $t 0]}
}
set nets {}
foreach net [concat $track_order $used] {
    if {[lsearch $used $net] >= 0 && [lsearch $nets $net] < 0} {lappend nets $net}
}
set channel_top -3.0
foreach net $nets {
    set y [expr {$channel_top - $track_pitch*[lsearch $nets $net]}]
    set track_y($net) $y
    set track_x1($net) 1e9
    set track_x2($net) -1e9
}
foreach t $terminals {
    lassign $t net layer tx ty
    set y $track_y($net)
    switch $layer {
        m2 {
            rect m2 [expr {$tx-0.1}] $ty [expr {$tx+0.1}] $y
            via via2 $tx $y
        }
        m4 {
            rect m4 [expr {$tx-0.2}] $ty [expr {$tx+0.2}] $y
            via via3 $tx $y
        }
    }
    set track_x1($net) [expr {min($track_x1($net), $tx)}]
    set track_x2($net) [expr {max($track_x2($net), $tx)}]
}
set channel_left -4.0
foreach net $nets {
    set x1 [expr {[lsearch $ports $net] >= 0 ? $channel_left : $track_x1($net)}]
    rect m3 [expr {$x1-0.3}] [expr {$track_y($net)-$track_width/2}] [expr {$track_x2($net)+0.3}] [expr {$track_y($net)+$track_width/2}]
}

# Label the ports on their tracks
set index 1
foreach net $ports {
    set y $track_y($net)
    box values [on_grid [expr {$channel_left-0.3}]]um [on_grid [expr {$y-0.2}]]um [on_grid [expr {$channel_left+0.3}]]um [on_grid [expr {$y+0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

# Check and write
select top cell
puts "layout: size [box width] x [box height]"
drc check
drc catchup
set errors [drc list count total]
puts "layout: Magic DRC count $errors"
foreach {why boxes} [drc listall why] {
    puts "layout: [llength $boxes] x $why, first at [lindex $boxes 0]"
}
cellname filepath $top $out_dir
save
gds write [file join $out_dir $top.gds]
puts "layout: wrote [file join $out_dir $top.gds]"
quit -noprompt
