# First integrator layout

set root [pwd]
set out $root/build/layout
file mkdir $out/cells
addpath $out/cells
snap internal
cellname create integrator1
load integrator1

# Geometry helpers, in um
proc um {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {size 0.4}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Generate a kit device and read its contacts back from the saved cell
proc generate {gencell args} {
    global out shape
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    if {[info exists shape($cell)]} { return $cell }
    cellname filepath $cell $out/cells
    load $cell
    save
    load integrator1

    set layer ""
    set fields {sd gate tap xpc capm mimcc plate}
    foreach field $fields { set $field {} }
    set bbox {1e9 1e9 -1e9 -1e9}
    set file [open $out/cells/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[scan $line "rect %d %d %d %d" x1 y1 x2 y2] != 4} { continue }
        if {$layer eq "checkpaint"} { continue }
        set r [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        set bbox [list [expr {min([lindex $bbox 0], [lindex $r 0])}] [expr {min([lindex $bbox 1], [lindex $r 1])}] \
            [expr {max([lindex $bbox 2], [lindex $r 2])}] [expr {max([lindex $bbox 3], [lindex $r 3])}]]
        switch -- $layer {
            ndiffc - pdiffc { lappend sd $r }
            polycont { lappend gate $r }
            psubdiffcont - nsubdiffcont { lappend tap $r }
            xpolycontact { lappend xpc $r }
            mimcap { lappend capm $r }
            mimcapcontact { lappend mimcc $r }
            metal3 { lappend plate $r }
        }
    }
    close $file
    set shape($cell) [dict create bbox $bbox]
    foreach field $fields { dict set shape($cell) $field [lsort -real -index 0 [set $field]] }
    return $cell
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Device items of a row: kind, generated cell, nets
proc mos {type w l nf a g b} {
    set cell [generate sky130_fd_pr__$type w $w l $l nf $nf topc 0 botc 1 viagl 100]
    return [list mos $cell [list $a $g $b]]
}

proc res {l top bottom} {
    set cell [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $l viagl 100]
    return [list res $cell [list $top $bottom]]
}

proc cap {side top bottom} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    return [list cap $cell [list $top $bottom]]
}

# Terminals relative to the cell origin: net, x, y, direction, layer
proc terminals {item} {
    global shape
    lassign $item kind cell nets
    set s $shape($cell)
    set list {}
    switch $kind {
        mos {
            lassign $nets a g b
            set i 0
            foreach r [dict get $s sd] {
                lassign $r x1 y1 x2 y2
                lappend list [list [expr {$i % 2 ? $b : $a}] [expr {($x1 + $x2) / 2}] $y2 up metal1]
                incr i
            }
            set gates [dict get $s gate]
            set middle [lindex $gates [expr {[llength $gates] / 2}]]
            lassign $middle x1 y1 x2 y2
            lappend list [list $g [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] down metal1]
            set ring [lindex [dict get $s tap] 0]
            lassign [bounds [dict get $s tap]] tx1 ty1 tx2 ty2
            lappend list [list [expr {[string match *pfet* $cell] ? "VDD" : "VSS"}] \
                [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}] [expr {$ty2 - 0.3}] up metal1]
        }
        res {
            lassign $nets top bottom
            set contacts [lsort -real -index 1 [dict get $s xpc]]
            lassign [lindex $contacts 1] x1 y1 x2 y2
            lappend list [list $top [expr {($x1 + $x2) / 2}] [expr {$y2 - 0.2}] up metal1]
            lassign [lindex $contacts 0] x1 y1 x2 y2
            lappend list [list $bottom [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.2}] down metal1]
            set ring [lindex [dict get $s tap] 0]
            lassign [bounds [dict get $s tap]] tx1 ty1 tx2 ty2
            lappend list [list VSS [expr {([lindex $ring 0] + [lindex $ring 2]) / 2}] [expr {$ty2 - 0.3}] up metal1]
        }
        cap {
            # Top plate leaves downward on metal4 and drops to metal3 below the plate
            lassign $nets top bottom
            lassign [bounds [dict get $s plate]] px1 py1 px2 py2
            lassign [bounds [dict get $s mimcc]] cx1 cy1 cx2 cy2
            lappend list [list $top [expr {($cx1 + $cx2) / 2}] [expr {$py1 - 1.6}] down metal3]
            lappend list [list $bottom [expr {$px1 + 0.5}] $py2 up metal3]
        }
    }
    return $list
}

# Draw the part of a capacitor terminal that lies inside its row
proc cap_wiring {item x y} {
    global shape
    lassign $item kind cell nets
    set s $shape($cell)
    lassign [bounds [dict get $s plate]] px1 py1 px2 py2
    lassign [bounds [dict get $s mimcc]] cx1 cy1 cx2 cy2
    set xc [expr {$x + ($cx1 + $cx2) / 2}]
    vline metal4 $xc [expr {$y + $py1 - 1.8}] [expr {$y + $cy1 + 0.2}] 0.6
    via via3 $xc [expr {$y + $py1 - 1.6}]
}

# ---------------------------------------------------------------------------
# Rows of the OTA, its bias and switches

# Terminals leave a device on vertical metal1 (metal3 for capacitors): sources,
# drains and rings upward, gates and lower resistor ends downward. They land on
# horizontal metal2 buses in the channel between two rows, and a net with buses in
# several channels joins them on a vertical metal3 spine left of the block.
# The input pair, the PMOS loads and cascodes, the NMOS cascodes and the NMOS sinks
# are each split into cells placed A B B A, so that each pair shares one centroid.

set pfet pfet_01v8
set plvt pfet_01v8_lvt
set nfet nfet_01v8
set nlvt nfet_01v8_lvt

set rows {}

# Current sources from VDD, loads A B B A
lappend rows [list pmos [list \
    [mos $pfet 6 1 36 VDD VBP TAIL] \
    [mos $pfet 6 1 9 VDD CMC PTOPN] [mos $pfet 6 1 9 VDD CMC PTOPP] \
    [mos $pfet 6 1 9 VDD CMC PTOPP] [mos $pfet 6 1 9 VDD CMC PTOPN] \
    [mos $pfet 6 1 6 VDD VBP VCN] [mos $pfet 6 1 6 VDD VBP YL]]]

# Input pair and cascodes, A B B A
lappend rows [list pmos [list \
    [mos $plvt 5 0.5 3 TAIL SUMN FOLDN] [mos $plvt 5 0.5 3 TAIL SUMP FOLDP] \
    [mos $plvt 5 0.5 3 TAIL SUMP FOLDP] [mos $plvt 5 0.5 3 TAIL SUMN FOLDN] \
    [mos $plvt 5 0.5 3 TAIL SUMN FOLDN] [mos $plvt 5 0.5 3 TAIL SUMP FOLDP] \
    [mos $plvt 5 0.5 3 TAIL SUMP FOLDP] [mos $plvt 5 0.5 3 TAIL SUMN FOLDN] \
    [mos $plvt 4 0.5 6 PTOPN VCP OUTN] [mos $plvt 4 0.5 6 PTOPP VCP OUTP] \
    [mos $plvt 4 0.5 6 PTOPP VCP OUTP] [mos $plvt 4 0.5 6 PTOPN VCP OUTN] \
    [mos $plvt 4 0.5 6 PTOPN VCP OUTN] [mos $plvt 4 0.5 6 PTOPP VCP OUTP] \
    [mos $plvt 4 0.5 6 PTOPP VCP OUTP] [mos $plvt 4 0.5 6 PTOPN VCP OUTN] \
    [mos $plvt 4 0.5 8 YL VCP VBP] [mos $plvt 4 0.5 8 YP VCP VCP] \
    [mos $pfet 2 0.15 1 YP2 LOWPOWER YP] [mos $pfet 0.42 0.15 1 VDD LOWPOWER LPB]]]

# CMFB and clear switches, PMOS halves
lappend rows [list pmos [list \
    [mos $pfet 0.42 0.15 1 RTP P2B FBP] [mos $pfet 0.42 0.15 1 RTP P1B VCM] \
    [mos $pfet 0.42 0.15 1 CMC P2B RBP] [mos $pfet 0.42 0.15 1 VBP P1B RBP] \
    [mos $pfet 0.42 0.15 1 RTN P2B FBN] [mos $pfet 0.42 0.15 1 RTN P1B VCM] \
    [mos $pfet 0.42 0.15 1 CMC P2B RBN] [mos $pfet 0.42 0.15 1 VBP P1B RBN] \
    [mos $pfet 0.42 0.15 1 VBP CLRB CMC] [mos $pfet 2 0.15 1 OUTP CLRB OUTN]]]

# CMFB, top-plate and clear switches, NMOS
lappend rows [list nmos [list \
    [mos $nfet 0.42 0.15 1 FBP P2 RTP] [mos $nfet 0.42 0.15 1 VCM P1 RTP] \
    [mos $nfet 0.42 0.15 1 RBP P2 CMC] [mos $nfet 0.42 0.15 1 RBP P1 VBP] \
    [mos $nfet 0.42 0.15 1 FBN P2 RTN] [mos $nfet 0.42 0.15 1 VCM P1 RTN] \
    [mos $nfet 0.42 0.15 1 RBN P2 CMC] [mos $nfet 0.42 0.15 1 RBN P1 VBP] \
    [mos $nfet 0.42 0.15 1 CMC CLR VBP] \
    [mos $nfet 0.42 0.15 1 LPB LOWPOWER VSS] [mos $nfet 1 0.15 1 XC2 LPB VSS] \
    [mos $nfet 2 0.15 1 TOPP P1E VCMI] [mos $nfet 2 0.15 1 TOPN P1E VCMI] \
    [mos $nfet 2 0.15 1 TOPP P2E SUMP] [mos $nfet 2 0.15 1 TOPN P2E SUMN] \
    [mos $nfet 1 0.15 1 OUTP CLR OUTN] [mos $nfet 1 0.15 1 SUMP CLR SUMN] \
    [mos $nfet 0.5 0.15 1 SUMP CLR VCMI] [mos $nfet 0.5 0.15 1 SUMN CLR VCMI]]]

# NMOS cascodes A B B A, the bias cascodes and the bias loop's start-up
lappend rows [list nmos [list \
    [mos $nfet 4 0.5 3 FOLDN VCN OUTN] [mos $nfet 4 0.5 3 FOLDP VCN OUTP] \
    [mos $nfet 4 0.5 3 FOLDP VCN OUTP] [mos $nfet 4 0.5 3 FOLDN VCN OUTN] \
    [mos $nfet 4 0.5 2 NB VCN IBIAS] [mos $nfet 4 0.5 2 XC VCN VCN] \
    [mos $nfet 4 0.5 2 NV VCN VBP] [mos $nfet 0.42 4 1 NB IBIAS VBP]]]

# NMOS current sinks A B B A, and the bias mirrors
lappend rows [list nmos [list \
    [mos $nfet 1 1 24 VSS IBIAS FOLDN] [mos $nfet 1 1 24 VSS IBIAS FOLDP] \
    [mos $nfet 1 1 24 VSS IBIAS FOLDP] [mos $nfet 1 1 24 VSS IBIAS FOLDN] \
    [mos $nfet 1 1 8 VSS IBIAS NB] [mos $nfet 1 1 8 VSS IBIAS NV] \
    [mos $nfet 1 1 8 VSS IBIAS VCP]]]

# Bias resistors, the long ones in two series segments, and the CMFB capacitors
lappend rows [list passive [list \
    [res 8 XC2 XC] [res 8 VSS RCM] [res 8 XC2 RCM] \
    [res 7 VDD YP2] [res 7 YP RPM] [res 7 YP2 RPM] \
    [cap 3.6 FBP CMC] [cap 3.6 RTP RBP] [cap 3.6 FBN CMC] [cap 3.6 RTN RBN]]]

# ---------------------------------------------------------------------------
# Capacitor array

# 12 x 4 units inside a ring of 36 dummy units whose plates are both on VSS. Each
# column holds one top-plate net, in the order below, so that the input units of
# each side and the integrating units of each side have their centroids at the
# centre of the array. Input units send their bottom plates down on metal2 under
# their column; the integrating units chain theirs and leave upward.
set unit [generate sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
lassign [bounds [dict get $shape($unit) plate]] ux1 uy1 ux2 uy2
lassign [bounds [dict get $shape($unit) mimcc]] mx1 my1 mx2 my2
set pitch_x 9.2
set pitch_y 7.45
set columns {TOPP TOPN TOPP TOPN SUMP SUMN SUMN SUMP TOPN TOPP TOPN TOPP}
set column_x0 4.0
proc column_x {c} { global column_x0 pitch_x; return [expr {$column_x0 + $c * $pitch_x}] }

# Unit k of each side sits in its side's column k / 4, row k % 4
set taken(TOPP) 0
set taken(TOPN) 0
set array_terminals {}
for {set a 0} {$a < 12} {incr a} {
    set net [lindex $columns $a]
    set x [column_x [expr {$a + 1}]]
    set strap [expr {$x + $ux1 - 0.55}]
    lappend array_terminals [list $net $strap 0 up metal3]
    if {[string match TOP* $net]} {
        set side [expr {$net eq "TOPP" ? "BP" : "BN"}]
        for {set r 0} {$r < 4} {incr r} {
            set k [expr {$taken($net) * 4 + $r}]
            set bottom_net($a,$r) $side$k
        }
        incr taken($net)
    } else {
        lappend array_terminals [list [expr {$net eq "SUMP" ? "FBP" : "FBN"}] $x 0 up metal3]
    }
}
set track_offsets {-2.4 -1.6 -0.8 0.0}

# ---------------------------------------------------------------------------
# Switch rows under the array: unit k's input gate and reference switch

set slice_rows {}
for {set r 0} {$r < 4} {incr r} {
    set prow {}
    set nrow {}
    for {set a 0} {$a < 12} {incr a} {
        if {![info exists bottom_net($a,$r)]} { continue }
        set bottom $bottom_net($a,$r)
        set k [string range $bottom 2 end]
        set in [expr {[string index $bottom 1] eq "P" ? "INP" : "INN"}]
        set x [column_x [expr {$a + 1}]]
        lappend prow [list [expr {$x - 1.9}] [mos $plvt 2 0.35 1 $in P1B $bottom]]
        lappend nrow [list [expr {$x - 1.9}] [mos $nlvt 1 0.15 1 $in P1 $bottom]]
        if {$k == 15} {
            lappend prow [list [expr {$x + 1.9}] [mos $plvt 2 0.35 1 VCM P2B $bottom]]
            lappend nrow [list [expr {$x + 1.9}] [mos $nlvt 1 0.15 1 VCM P2 $bottom]]
        } else {
            set gates [expr {$in eq "INP" ? "PHB$k PL$k" : "NHB$k NL$k"}]
            lappend prow [list [expr {$x + 1.9}] [mos $pfet 1 0.15 1 VREFP [lindex $gates 0] $bottom]]
            lappend nrow [list [expr {$x + 1.9}] [mos $nfet 0.5 0.15 1 VREFN [lindex $gates 1] $bottom]]
        }
        set spine_x($bottom) [expr {$x + [lindex $track_offsets $r]}]
    }
    lappend slice_rows [list pmos $prow fixed] [list nmos $nrow fixed]
}

# ---------------------------------------------------------------------------
# Place the rows in x and collect their terminals

set gap 0.6
set all_rows {}
foreach row $rows {
    lassign $row type items
    set x 0.0
    set placed {}
    foreach item $items {
        lassign [dict get $shape([lindex $item 1]) bbox] x1 y1 x2 y2
        # MIM plates keep 1.2 um from unrelated metal3
        set space [expr {[lindex $item 0] eq "cap" ? 1.6 : $gap}]
        set x [expr {$x - $x1 + $space - $gap}]
        lappend placed [list $x $item]
        set x [expr {$x + $x2 + $space}]
    }
    lappend all_rows [list $type $placed]
}
lappend all_rows [list array {}]
foreach row $slice_rows {
    lassign $row type items
    lappend all_rows [list $type $items]
}

set count [llength $all_rows]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $all_rows $i] type placed
    set row_terms($i) {}
    if {$type eq "array"} {
        set row_top($i) [expr {5 * $pitch_y + $uy2 + 2.0}]
        set row_bottom($i) [expr {$uy1 - 2.0}]
        foreach t $array_terminals {
            lassign $t net x y dir layer
            lappend row_terms($i) [list $net $x [expr {5 * $pitch_y + $uy2 + 1.6}] $dir $layer]
        }
        continue
    }
    set top -1e9
    set bottom 1e9
    foreach p $placed {
        lassign $p x item
        lassign [dict get $shape([lindex $item 1]) bbox] x1 y1 x2 y2
        if {[lindex $item 0] eq "cap"} { set y1 [expr {$y1 - 1.8}] }
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
        foreach t [terminals $item] {
            lassign $t net tx ty dir layer
            lappend row_terms($i) [list $net [expr {$x + $tx}] $ty $dir $layer]
            incr terminal_count($net)
        }
    }
    set row_top($i) $top
    set row_bottom($i) $bottom
}
foreach t $array_terminals { incr terminal_count([lindex $t 0]) }

# ---------------------------------------------------------------------------
# Channels: gates of the row above on the upper tracks, sources and drains of the
# row below on the lower tracks, one track a net (the bottom plates of one switch
# row share one track because their buses do not overlap)

set track_pitch 0.8
set margin 1.0
proc track_name {net} { return [expr {[regexp {^B[PN][0-9]+$} $net] ? "BOTTOM" : $net}] }

for {set c 0} {$c <= $count} {incr c} {
    set upper {}
    set lower {}
    if {$c > 0} {
        foreach t $row_terms([expr {$c - 1}]) {
            lassign $t net x y dir
            if {$dir eq "down" && $terminal_count($net) > 1 && [lsearch $upper [track_name $net]] < 0} {
                lappend upper [track_name $net]
            }
        }
    }
    if {$c < $count} {
        foreach t $row_terms($c) {
            lassign $t net x y dir
            if {$dir eq "up" && $terminal_count($net) > 1 && [lsearch $lower [track_name $net]] < 0} {
                lappend lower [track_name $net]
            }
        }
    }
    # Summing nodes and top plates take the lowest tracks behind spare ones, and the
    # summing nodes the highest gate tracks, away from the clocks and the outputs
    foreach group {{SUMP SUMN} {TOPP TOPN}} {
        set moved {}
        foreach name $group {
            set at [lsearch $lower $name]
            if {$at >= 0} { set lower [lreplace $lower $at $at]; lappend moved $name }
        }
        if {$moved ne ""} { set lower [concat $lower - $moved] }
    }
    set moved {}
    foreach name {SUMN SUMP} {
        set at [lsearch $upper $name]
        if {$at >= 0} { set upper [lreplace $upper $at $at]; lappend moved $name }
    }
    if {$moved ne ""} { set upper [concat $moved - $upper] }
    if {$c < $count && [lindex $all_rows $c 0] eq "array"} {
        # Spare tracks keep the outputs, the summing nodes and the top plates apart
        set lower {FBP FBN - SUMP SUMN - TOPP TOPN}
    }
    set tracks($c) [concat $upper $lower]
    set upper_count($c) [llength $upper]
    set height($c) [expr {2 * $margin + [llength $tracks($c)] * $track_pitch}]
    foreach name $tracks($c) { incr track_total($name) }
}

# Row centres from the top down
set y 0.0
for {set i 0} {$i < $count} {incr i} {
    set y [expr {$y - $height($i) - $row_top($i)}]
    set row_y($i) $y
    set y [expr {$y + $row_bottom($i)}]
}
set block_bottom [expr {$y - $height($count)}]
proc track_y {c index} {
    global row_y row_bottom row_top margin track_pitch count height
    if {$c < $count} {
        set base [expr {$row_y($c) + $row_top($c) + $height($c) - $margin}]
    } else {
        set base [expr {$row_y([expr {$c - 1}]) + $row_bottom([expr {$c - 1}]) - $margin}]
    }
    return [expr {$base - $track_pitch * ($index + 0.5)}]
}

# ---------------------------------------------------------------------------
# Place the devices and their wells

for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $all_rows $i] type placed
    set y $row_y($i)
    set xmin 1e9
    set xmax -1e9
    foreach p $placed {
        lassign $p x item
        lassign $item kind cell
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um $x] [um $y]
        lassign [dict get $shape($cell) bbox] x1 y1 x2 y2
        set xmin [expr {min($xmin, $x + $x1)}]
        set xmax [expr {max($xmax, $x + $x2)}]
        if {$kind eq "cap"} { cap_wiring $item $x $y }
        if {$kind eq "mos" && [llength [dict get $shape($cell) gate]] > 1} {
            # Join the gate fingers along their contacts
            lassign [bounds [dict get $shape($cell) gate]] gx1 gy1 gx2 gy2
            rect metal1 [expr {$x + $gx1}] [expr {$y + $gy1 - 0.03}] [expr {$x + $gx2}] [expr {$y + $gy2 + 0.03}]
        }
    }
    if {$type eq "pmos"} {
        # One well for the whole row
        rect nwell $xmin [expr {$y + $row_bottom($i)}] $xmax [expr {$y + $row_top($i)}]
    }
}

# ---------------------------------------------------------------------------
# Terminals down or up to their tracks, and the buses

# The top plates carry their spines right of the block, 3 um apart and away from
# every other spine, because a clock spine beside one of them put a charge on one
# side only at every step
set right 0.0
foreach row $all_rows {
    foreach p [lindex $row 1] {
        lassign $p x item
        set right [expr {max($right, $x + [lindex [dict get $shape([lindex $item 1]) bbox] 2])}]
    }
}
set right [expr {max($right, [column_x 13] + $ux2)}]
set spine_x(TOPP) [expr {$right + 3.0}]
set spine_x(TOPN) [expr {$right + 6.0}]

set spine_count 0
proc spine_for {net} {
    global spine_x spine_count track_total
    if {![info exists spine_x($net)]} {
        set spine_x($net) [expr {-1.0 - $spine_count * 0.8}]
        incr spine_count
    }
    return $spine_x($net)
}

for {set c 0} {$c <= $count} {incr c} {
    for {set index 0} {$index < [llength $tracks($c)]} {incr index} { set span($c,$index) {} }
    foreach i [list [expr {$c - 1}] $c] {
        if {$i < 0 || $i >= $count} { continue }
        foreach t $row_terms($i) {
            lassign $t net x ty dir layer
            set ty [expr {$ty + $row_y($i)}]
            if {($dir eq "down") != ($i == $c - 1)} { continue }
            if {$terminal_count($net) == 1} {
                # A lone gate is a pin of its own: a short stub with its label
                set end [expr {$row_y($i) + $row_bottom($i) - 0.5}]
                vline metal1 $x $ty $end
                box values [um [expr {$x - 0.13}]] [um $end] [um [expr {$x + 0.13}]] [um [expr {$end + 0.3}]]
                lappend pins [list $net metal1 [box values]]
                continue
            }
            set name [track_name $net]
            set index [lsearch $tracks($c) $name]
            if {$dir eq "up" && $index < $upper_count($c)} {
                set index [lsearch -start $upper_count($c) $tracks($c) $name]
            }
            set yt [track_y $c $index]
            set past [expr {$dir eq "up" ? $yt + 0.2 : $yt - 0.2}]
            if {$layer eq "metal1"} {
                vline metal1 $x $ty $past
                via via1 $x $yt 0.3
            } else {
                vline metal3 $x $ty $past 0.4
                via via2 $x $yt
            }
            lappend span($c,$index) [list $net $x]
        }
    }
    set index 0
    foreach name $tracks($c) {
        set yt [track_y $c $index]
        set nets {}
        foreach p $span($c,$index) {
            lassign $p net x
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            lappend byx($net) $x
        }
        foreach net $nets {
            set xs $byx($net)
            unset byx($net)
            if {$track_total($name) > 1 || [info exists spine_x($net)]} {
                set sx [spine_for $net]
                lappend xs $sx
                via via2 $sx $yt
                lappend spine_points($net) $yt
            }
            hline metal2 $yt [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}]
            lappend bus_of($net) [list $yt [::tcl::mathfunc::min {*}$xs]]
        }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Capacitor array

set array_row [lsearch -index 0 $all_rows array]
set array_y $row_y($array_row)
proc row_centre {r} { global array_y pitch_y; return [expr {$array_y + ($r + 1) * $pitch_y}] }
set exit_top [expr {[row_centre 4] + $uy2 + 1.6}]
set exit_bottom [expr {[row_centre -1] + $uy1 - 1.6}]

for {set c 0} {$c < 14} {incr c} {
    set x [column_x $c]
    for {set r -1} {$r <= 4} {incr r} {
        set y [row_centre $r]
        box values 0 0 0 0
        getcell $unit child 0 0 parent [um $x] [um $y]
        set a [expr {$c - 1}]
        if {$c == 0 || $c == 13 || $r < 0 || $r > 3} {
            # Dummy: top plate shorted to the bottom plate, plates chained round the ring
            rect metal4 [expr {$x + $mx2 - 0.1}] [expr {$y - 1.0}] [expr {$x + $ux2 - 0.4}] [expr {$y + 1.0}]
            if {($r == -1 || $r == 4) && $c < 13} {
                rect metal3 [expr {$x + $ux2 - 0.1}] [expr {$y - 0.8}] [expr {[column_x [expr {$c + 1}]] + $ux1 + 0.1}] [expr {$y + 0.8}]
            }
            if {($c == 0 || $c == 13) && $r < 4} {
                rect metal3 [expr {$x - 0.8}] [expr {$y + $uy2 - 0.1}] [expr {$x + 0.8}] [expr {[row_centre [expr {$r + 1}]] + $uy1 + 0.1}]
            }
            continue
        }

        # Top plate to the strap left of the column
        set strap [expr {$x + $ux1 - 0.55}]
        rect metal4 [expr {$strap - 0.2}] [expr {$y - 0.4}] [expr {$x + $mx1 + 0.2}] [expr {$y + 0.4}]

        if {[info exists bottom_net($a,$r)]} {
            # Bottom plate down a tab to its own metal2 track
            set xt [expr {$x + [lindex $track_offsets $r]}]
            rect metal3 [expr {$xt - 0.2}] [expr {$y + $uy1 - 0.7}] [expr {$xt + 0.2}] [expr {$y + $uy1 + 0.1}]
            via via2 $xt [expr {$y + $uy1 - 0.45}]
            vline metal2 $xt $exit_bottom [expr {$y + $uy1 - 0.45}] 0.3
        } elseif {$r < 3} {
            # Integrating units: bottom plates chained up the column
            rect metal3 [expr {$x - 0.6}] [expr {$y + $uy2 - 0.1}] [expr {$x + 0.6}] [expr {[row_centre [expr {$r + 1}]] + $uy1 + 0.1}]
        } else {
            rect metal3 [expr {$x - 0.2}] [expr {$y + $uy2 - 0.1}] [expr {$x + 0.2}] [expr {$y + $uy2 + 0.7}]
            via via2 $x [expr {$y + $uy2 + 0.45}]
            vline metal2 $x [expr {$y + $uy2 + 0.45}] $exit_top 0.3
            via via2 $x $exit_top
        }
    }
}

# Straps, and the exits of the bottom-plate tracks
for {set a 0} {$a < 12} {incr a} {
    set x [column_x [expr {$a + 1}]]
    set strap [expr {$x + $ux1 - 0.55}]
    vline metal4 $strap [expr {[row_centre 0] - 0.4}] [expr {$exit_top + 0.2}] 0.4
    via via3 $strap $exit_top
    for {set r 0} {$r < 4} {incr r} {
        if {![info exists bottom_net($a,$r)]} { continue }
        set xt [expr {$x + [lindex $track_offsets $r]}]
        via via2 $xt $exit_bottom
        lappend spine_points($bottom_net($a,$r)) $exit_bottom
    }
}

# Dummy ring to VSS through a tab on its lower left unit
set x [column_x 0]
set y [row_centre -1]
rect metal3 [expr {$x + $ux1 - 0.9}] [expr {$y - 0.2}] [expr {$x + $ux1 + 0.1}] [expr {$y + 0.2}]
via via2 [expr {$x + $ux1 - 0.7}] $y
hline metal2 $y [expr {[spine_for VSS] - 0.2}] [expr {$x + $ux1 - 0.5}]
via via2 [spine_for VSS] $y
lappend spine_points(VSS) $y

# ---------------------------------------------------------------------------
# Spines

foreach net [array names spine_points] {
    set ys $spine_points($net)
    vline metal3 $spine_x($net) [expr {[::tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

# ---------------------------------------------------------------------------
# Pins: on the spine where there is one, else on the bus, else on the stub

set ports {INP INN OUTP OUTN FBP FBN SUMP SUMN CMC VBP VREFP VREFN VCM VCMI IBIAS LOWPOWER
    P1 P1B P1E P1EB P2 P2B P2E P2EB CLR CLRB}
foreach prefix {PHB PL NL NHB} {
    for {set k 0} {$k < 15} {incr k} { lappend ports $prefix$k }
}
lappend ports VDD VSS

set index 0
foreach net $ports {
    incr index
    if {[info exists spine_points($net)]} {
        set xs $spine_x($net)
        set ys [::tcl::mathfunc::max {*}$spine_points($net)]
        box values [um [expr {$xs - 0.2}]] [um [expr {$ys - 0.2}]] [um [expr {$xs + 0.2}]] [um [expr {$ys + 0.2}]]
        set layer metal3
    } elseif {[info exists bus_of($net)]} {
        lassign [lindex $bus_of($net) 0] yb xb
        box values [um $xb] [um [expr {$yb - 0.2}]] [um [expr {$xb + 0.4}]] [um [expr {$yb + 0.2}]]
        set layer metal2
    } else {
        set found [lsearch -index 0 -inline $pins $net]
        if {$found eq ""} {
            # A port that nothing inside uses still gets a pad at the left edge
            set xp [expr {[spine_for $net] - 0.2}]
            rect metal3 $xp -2.0 [expr {$xp + 0.4}] -1.2
            box values [um $xp] [um -2.0] [um [expr {$xp + 0.4}]] [um -1.2]
            set layer metal3
        } else {
            box values {*}[lindex $found 2]
            set layer [lindex $found 1]
        }
    }
    label $net c $layer
    port make $index
}

# ---------------------------------------------------------------------------
# Write the layout

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "integrator1: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
cellname filepath integrator1 $out
save
gds write $out/integrator1.gds
quit -noprompt
