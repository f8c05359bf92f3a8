set root [pwd]
set schematic $root/cells/vco_core.spice
set output $root/build/gds/vco_core.gds
set extracted $root/build/extracted/vco_core_merged.spice
source $root/layout/extract.tcl

# SCHEMATIC SIZES
# Widths and lengths in um, and the finger count, of every instance in the subcircuit
proc read_sizes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(x\w+)\s} $line -> name]} {
            continue
        }
        set values [dict create ng 1]
        foreach {-> key number} [regexp -all -inline {\m(w|l|ng)=([0-9.]+)u?\M} $line] {
            dict set values $key $number
        }
        dict set sizes $name $values
    }
    return $sizes
}

proc size {name key} {
    global sizes
    if {![dict exists $sizes $name $key]} {
        error "cells/vco_core.spice has no $key for $name"
    }
    set value [dict get $sizes $name $key]
    return [expr {$key eq "ng" ? int($value) : double($value)}]
}

# GEOMETRY HELPERS

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc mirror_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal level $from up to level $to, one cut a level below TopMetal1
proc stack {x y from to} {
    set metals {- metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $metals $level] $x $y 0.4
    }
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            square via$level $x $y 0.2
        } else {
            square metal5 $x $y 0.9
            square via5 $x $y 0.62
            square metal6 $x $y 1.7
        }
    }
}

proc mirror_stack {x y from to} {
    stack $x $y $from $to
    stack [expr {-$x}] $y $from $to
}

# Poly strap across gate fingers with a contact row and Metal1 over it
proc gate_bar {left right y} {
    rect poly $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect pc [expr {$left + 0.07}] [expr {$y - 0.08}] [expr {$right - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$left + 0.02}] [expr {$y - 0.08}] [expr {$right - 0.02}] [expr {$y + 0.08}]
}

# DEVICES
# Every transistor comes from the kit generator without gate contacts, so that the straps
# below can tie each finger to its own net. Fingers sit at a pitch of l + 0.38 um, the
# diffusion ends 0.15 um beyond the outer contact columns.

proc place {instance cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
    identify $instance
}

proc mos {instance device w l nf x y {strips 1}} {
    set vias [expr {$strips ? 100 : 0}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 guard 0 \
        topc 0 botc 0 viagate 0 viasrc $vias viadrn $vias doports 0]
    place $instance $cell $x $y
}

proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc half_width {l nf} {
    return [expr {$nf / 2.0 * [pitch $l] + 0.15}]
}

proc finger_x {x0 l nf k} {
    return [expr {$x0 + ($k - ($nf - 1) / 2.0) * [pitch $l]}]
}

proc column_x {x0 l nf j} {
    return [expr {$x0 + ($j - $nf / 2.0) * [pitch $l]}]
}

# Gate fingers first to last strapped above (side 1) or below (side -1) a device at x0, y0
proc strap {x0 y0 w l nf first last side} {
    set edge [expr {$y0 + $side * $w / 2.0}]
    set y [expr {$edge + $side * 0.5}]
    for {set k $first} {$k <= $last} {incr k} {
        set x [finger_x $x0 $l $nf $k]
        rect poly [expr {$x - $l / 2.0}] [expr {min($edge, $y)}] [expr {$x + $l / 2.0}] [expr {max($edge, $y)}]
    }
    set left [expr {[finger_x $x0 $l $nf $first] - max($l / 2.0, 0.15)}]
    set right [expr {[finger_x $x0 $l $nf $last] + max($l / 2.0, 0.15)}]
    gate_bar $left $right $y
    return $y
}

# Metal2 strip over one source or drain column, stretched from y1 to y2
proc strip {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Via2 from a column strip up to a Metal3 bus
proc tap_bus {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# Via1 from a column strip down to a Metal1 rail
proc tap_rail {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# Horizontal rppd centred at x, y; its contacts lie 0.28 um beyond the body
proc resistor {instance w l x y} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
    place $instance $cell $x $y 90
}

proc capacitor {instance w l x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]
    place $instance $cell $x $y
}

# Substrate or well tie: diffusion, a contact row and Metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc label_on {name layer x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
}

if {[catch {

set sizes [read_sizes $schematic]
drc off
cellname create vco_core
load vco_core

# FLOORPLAN
# Sizes follow cells/vco_core.spice. Coordinates are in um, with x = 0 on the tp/tn centre line.
# The NMOS half lies below y = 0 and the PMOS half above it. Each cross-coupled pair is one row
# at the inner edge of its half, with a dummy at each end and the pseudo-resistances on both
# sides. Bias resistors run in bands beyond each half, the feed resistors in the middle band.
set pair_ng [size xmn1 ng]
if {$pair_ng != [size xmp1 ng] || $pair_ng % 4} {
    error "the ABBA rows need pairs with equal finger counts that are a multiple of 4"
}
set half [expr {$pair_ng / 2}]
set row_nf [expr {2 * $pair_ng}]
set n_w [expr {[size xmn1 w] / $pair_ng}]
set n_l [size xmn1 l]
set p_w [expr {[size xmp1 w] / $pair_ng}]
set p_l [size xmp1 l]
set rail_middle {-2.75 -2.05}
set rail_well_bottom {1.9 2.9}
set n_y [expr {[lindex $rail_middle 0] - 0.925 - $n_w / 2.0}]
set p_y [expr {[lindex $rail_well_bottom 1] + 1.0 + $p_w / 2.0}]

set pseudo_n_nf [size xmn3 ng]
set pseudo_n_w [expr {[size xmn3 w] / $pseudo_n_nf}]
set pseudo_n_l [size xmn3 l]
set pseudo_n_y [expr {$n_y + $n_w / 2.0 - $pseudo_n_w / 2.0}]
set pseudo_p_l [size xmp3 l]
set pseudo_p_rows [expr {[size xmp3 ng] > 24 ? 2 : 1}]
set pseudo_p_nf [expr {[size xmp3 ng] / $pseudo_p_rows}]
if {$pseudo_p_nf * $pseudo_p_rows != [size xmp3 ng]} {
    error "xmp3 needs an even finger count to be split into two rows"
}
set pseudo_p_w [expr {[size xmp3 w] / [size xmp3 ng]}]
set pseudo_p_y1 $p_y
set pseudo_p_y2 [expr {$p_y + ($pseudo_p_rows - 1) * ($pseudo_p_w + 1.1)}]

set n_dummy_x [expr {[half_width $n_l $row_nf] + 0.22 + [half_width $n_l 1]}]
set p_dummy_x [expr {[half_width $p_l $row_nf] + 0.22 + [half_width $p_l 1]}]
set pseudo_n_x [expr {$n_dummy_x + [half_width $n_l 1] + 1.3 + [half_width $pseudo_n_l $pseudo_n_nf]}]
set pseudo_p_x [expr {$p_dummy_x + [half_width $p_l 1] + 1.0 + [half_width $pseudo_p_l $pseudo_p_nf]}]
set n_link_x [expr {$pseudo_n_x + [half_width $pseudo_n_l $pseudo_n_nf] + 0.55}]
set p_link_x [expr {$pseudo_p_x + [half_width $pseudo_p_l $pseudo_p_nf] + 0.65}]

set feed_p_l [size xfeed_p l]
set feed_n_l [size xfeed_n l]
set bias_l [size xbias_n1 l]
set feed_p_end [expr {1.0 + $feed_p_l + 0.28}]
set feed_n_end [expr {1.0 + $feed_n_l + 0.28}]
set bias_end [expr {1.5 + $bias_l + 0.28}]
set core_x [expr {max($n_link_x, $p_link_x, $feed_p_end, $feed_n_end, $bias_end) + 0.6}]

set rail_bottom [list [expr {$pseudo_n_y - $pseudo_n_w / 2.0 - 1.275}] [expr {$pseudo_n_y - $pseudo_n_w / 2.0 - 0.575}]]
set well_bottom 1.55
set rail_well_top [list [expr {$pseudo_p_y2 + $pseudo_p_w / 2.0 + 0.6}] [expr {$pseudo_p_y2 + $pseudo_p_w / 2.0 + 1.6}]]
set well_top [expr {[lindex $rail_well_top 1] + 0.35}]
set band_bottom [expr {[lindex $rail_bottom 0] - 0.85}]
set band_top [expr {$well_top + 1.2}]
set ct_y -1.2
set riser_x 3.3
set gate_stack_x 2.0
set bias_x 0.72

set cap_w [size xcouple_n1 w]
set cap_l [size xcouple_n1 l]
set cap_half [expr {$cap_w / 2.0 + 0.6}]
set plate_half [expr {$cap_w / 2.0 - 0.2}]
set cap_inner [expr {$core_x + 0.6}]
set cap_x [expr {$cap_inner + $cap_half}]
set cap_y [expr {$plate_half + 1.7}]

# CROSS-COUPLED PAIRS
# Each row holds the A device in its outer quarters and B in the middle half (ABBA), so both
# share one centroid. Even columns are the joined sources, odd ones the drains, and this list
# sets which tank node each drain column lands on.
set n_columns {}
for {set j 0} {$j <= $row_nf} {incr j} {
    if {$j % 2 == 0} {
        lappend n_columns s
    } elseif {$j / $half == 1 || $j / $half == 2} {
        lappend n_columns tn
    } else {
        lappend n_columns tp
    }
}
set p_columns $n_columns

mos xmn_pair sg13_lv_nmos $n_w $n_l $row_nf 0 $n_y
mos xmp_pair sg13_lv_pmos $p_w $p_l $row_nf 0 $p_y

# Metal3 buses over each row: tp on the outer side, the sources in the middle, tn inside.
# The source buses run on over the pseudo-resistances.
set n_bus [dict create tp [expr {$n_y + 1.1}] s $n_y tn [expr {$n_y - 1.1}]]
set p_bus [dict create tp [expr {$p_y + 1.3}] s $p_y tn [expr {$p_y - 1.3}]]
set n_bus_x [expr {[column_x 0 $n_l $row_nf [expr {$row_nf - 1}]] + 0.25}]
set p_bus_x [expr {[column_x 0 $p_l $row_nf [expr {$row_nf - 1}]] + 0.25}]
foreach net {tp tn} {
    set y [dict get $n_bus $net]
    rect metal3 [expr {-$n_bus_x}] [expr {$y - 0.35}] $n_bus_x [expr {$y + 0.35}]
    set y [dict get $p_bus $net]
    rect metal3 [expr {-$p_bus_x}] [expr {$y - 0.4}] $p_bus_x [expr {$y + 0.4}]
}
set x [expr {[column_x $pseudo_n_x $pseudo_n_l $pseudo_n_nf $pseudo_n_nf] + 0.25}]
rect metal3 [expr {-$x}] [expr {$n_y - 0.35}] $x [expr {$n_y + 0.35}]
set x [expr {[column_x $pseudo_p_x $pseudo_p_l $pseudo_p_nf $pseudo_p_nf] + 0.25}]
rect metal3 [expr {-$x}] [expr {$p_y - 0.4}] $x [expr {$p_y + 0.4}]
for {set j 0} {$j <= $row_nf} {incr j} {
    tap_bus [column_x 0 $n_l $row_nf $j] [dict get $n_bus [lindex $n_columns $j]]
    tap_bus [column_x 0 $p_l $row_nf $j] [dict get $p_bus [lindex $p_columns $j]]
}

# Gate straps: B on the side facing the middle band, the two A quarters on the far side with
# one Metal1 strap under the whole row
foreach {y0 w l} [list $n_y $n_w $n_l $p_y $p_w $p_l] {
    strap 0 $y0 $w $l $row_nf $half [expr {3 * $half - 1}] 1
    strap 0 $y0 $w $l $row_nf 0 [expr {$half - 1}] -1
    set y [strap 0 $y0 $w $l $row_nf [expr {3 * $half}] [expr {$row_nf - 1}] -1]
    rect metal1 [expr {[finger_x 0 $l $row_nf 0] - 0.08}] [expr {$y - 0.08}] \
        [expr {[finger_x 0 $l $row_nf [expr {$row_nf - 1}]] + 0.08}] [expr {$y + 0.08}]
}
set n_gate_b [expr {$n_y + $n_w / 2.0 + 0.5}]
set n_gate_a [expr {$n_y - $n_w / 2.0 - 0.5}]
set p_gate_b [expr {$p_y + $p_w / 2.0 + 0.5}]
set p_gate_a [expr {$p_y - $p_w / 2.0 - 0.5}]

# Gate nets rise to Metal5 and run out to their coupling capacitors: B gates to the tp side,
# A gates to the tn side
stack [expr {-$gate_stack_x}] $n_gate_b 1 5
stack $gate_stack_x $n_gate_a 1 5
stack [expr {-$gate_stack_x}] $p_gate_b 1 5
stack $gate_stack_x $p_gate_a 1 5
foreach y [list $n_gate_b $p_gate_b] {
    rect metal5 [expr {-$cap_inner - 0.3}] [expr {$y - 0.2}] [expr {-$gate_stack_x}] [expr {$y + 0.2}]
}
foreach y [list $n_gate_a $p_gate_a] {
    rect metal5 $gate_stack_x [expr {$y - 0.2}] [expr {$cap_inner + 0.3}] [expr {$y + 0.2}]
}

# DUMMIES
# One finger at each row end with gate, source and drain on the rail of its half
foreach side {-1 1} {
    set x [expr {$side * $n_dummy_x}]
    set edge [half_width $n_l 1]
    mos xmn_dummy$side sg13_lv_nmos $n_w $n_l 1 $x $n_y 0
    strap $x $n_y $n_w $n_l 1 0 0 1
    rect metal1 [expr {$x - $edge}] [expr {$n_y + $n_w / 2.0 - 0.3}] [expr {$x + $edge}] [expr {[lindex $rail_middle 0] + 0.3}]

    set x [expr {$side * $p_dummy_x}]
    set edge [half_width $p_l 1]
    mos xmp_dummy$side sg13_lv_pmos $p_w $p_l 1 $x $p_y 0
    strap $x $p_y $p_w $p_l 1 0 0 -1
    rect metal1 [expr {$x - $edge}] [expr {[lindex $rail_well_bottom 1] - 0.3}] [expr {$x + $edge}] [expr {$p_y - $p_w / 2.0 + 0.3}]
}

# TANK RISERS
# tp and tn climb on Metal4 from the NMOS buses to the PMOS buses over equal lengths, and meet
# their capacitor straps on TopMetal1 in the middle band
set riser_bottom [expr {[dict get $n_bus tn] - 0.35}]
set riser_top [expr {[dict get $p_bus tp] + 0.4}]
mirror_rect metal4 [expr {$riser_x - 0.25}] $riser_bottom [expr {$riser_x + 0.25}] $riser_top
foreach {net sign} {tp -1 tn 1} {
    set x [expr {$sign * $riser_x}]
    foreach bus [list $n_bus $p_bus] {
        set y [dict get $bus $net]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    stack $x 0 4 6
}

# PSEUDO-RESISTANCES
# The NMOS ones are top-aligned with their pair. The PMOS ones may be split into two rows, the
# lower one aligned with the PMOS pair. All gates go to ct. An odd finger count leaves a drain
# at one end, so the column nets flip on the right to keep sn and sp mirrored.
foreach side {-1 1} {
    set suffix [expr {$side < 0 ? 3 : 4}]
    set x [expr {$side * $pseudo_n_x}]
    set flip [expr {$side > 0 && $pseudo_n_nf % 2}]
    mos xmn$suffix sg13_lv_nmos $pseudo_n_w $pseudo_n_l $pseudo_n_nf $x $pseudo_n_y
    set y [strap $x $pseudo_n_y $pseudo_n_w $pseudo_n_l $pseudo_n_nf 0 [expr {$pseudo_n_nf - 1}] 1]
    set link [expr {$side * $n_link_x}]
    rect metal1 [expr {min($link, $x)}] [expr {$y - 0.08}] [expr {max($link, $x)}] [expr {$y + 0.08}]
    stack $link $y 1 2
    rect metal2 [expr {$link - 0.15}] $y [expr {$link + 0.15}] $ct_y
    stack $link $ct_y 2 3
    for {set j 0} {$j <= $pseudo_n_nf} {incr j} {
        set column [column_x $x $pseudo_n_l $pseudo_n_nf $j]
        if {($j + $flip) % 2} {
            tap_bus $column [dict get $n_bus s]
        } else {
            strip $column [lindex $rail_bottom 0] [lindex $rail_middle 1]
            tap_rail $column [expr {[lindex $rail_bottom 0] + 0.35}]
            tap_rail $column [expr {[lindex $rail_middle 0] + 0.35}]
        }
    }

    set x [expr {$side * $pseudo_p_x}]
    set flip [expr {$side > 0 && $pseudo_p_nf % 2}]
    set link [expr {$side * $p_link_x}]
    set straps {}
    for {set row 1} {$row <= $pseudo_p_rows} {incr row} {
        set y0 [set pseudo_p_y$row]
        mos xmp${suffix}_$row sg13_lv_pmos $pseudo_p_w $pseudo_p_l $pseudo_p_nf $x $y0
        set y [strap $x $y0 $pseudo_p_w $pseudo_p_l $pseudo_p_nf 0 [expr {$pseudo_p_nf - 1}] -1]
        rect metal1 [expr {min($link, $x)}] [expr {$y - 0.08}] [expr {max($link, $x)}] [expr {$y + 0.08}]
        lappend straps $y
    }
    set y1 [lindex $straps 0]
    rect metal1 [expr {$link - 0.2}] [expr {$y1 - 0.2}] [expr {$link + 0.2}] [expr {[lindex $straps end] + 0.2}]
    stack $link $y1 1 2
    rect metal2 [expr {$link - 0.15}] $ct_y [expr {$link + 0.15}] $y1
    stack $link $ct_y 2 3
    set bottom [expr {$pseudo_p_y1 - $pseudo_p_w / 2.0 + 0.03}]
    set top [expr {[set pseudo_p_y$pseudo_p_rows] + $pseudo_p_w / 2.0 - 0.03}]
    for {set j 0} {$j <= $pseudo_p_nf} {incr j} {
        set column [column_x $x $pseudo_p_l $pseudo_p_nf $j]
        if {($j + $flip) % 2} {
            strip $column $bottom $top
            tap_bus $column [dict get $p_bus s]
        } else {
            strip $column [lindex $rail_well_bottom 0] [lindex $rail_well_top 1]
            tap_rail $column [expr {[lindex $rail_well_bottom 0] + 0.5}]
            tap_rail $column [expr {[lindex $rail_well_top 0] + 0.5}]
        }
    }
}
set x [expr {max($n_link_x, $p_link_x) + 0.2}]
rect metal3 [expr {-$x}] [expr {$ct_y - 0.2}] $x [expr {$ct_y + 0.2}]

# TIES AND WELL
set x [expr {$pseudo_n_x + [half_width $pseudo_n_l $pseudo_n_nf] + 0.3}]
tie psd psc [expr {-$x}] [lindex $rail_bottom 0] $x [lindex $rail_bottom 1]
tie psd psc [expr {-max($x, $feed_p_end + 0.15)}] [lindex $rail_middle 0] [expr {max($x, $feed_n_end + 0.15)}] [lindex $rail_middle 1]
tie nsd nsc [expr {-$feed_p_end - 0.15}] [lindex $rail_well_bottom 0] [expr {$feed_n_end + 0.15}] [lindex $rail_well_bottom 1]
set x [expr {$pseudo_p_x + [half_width $pseudo_p_l $pseudo_p_nf] + 0.3}]
tie nsd nsc [expr {-$x}] [lindex $rail_well_top 0] $x [lindex $rail_well_top 1]
rect nwell [expr {-$feed_p_end - 0.5}] $well_bottom [expr {$feed_n_end + 0.5}] $well_top

# BIAS REPLICAS
# Diode-connected, on the centre line in the pockets beyond each pair row, drain towards the
# bias riser
set w [size xreplica_n w]
set y0 [expr {($n_gate_a + [lindex $rail_bottom 1]) / 2.0}]
mos xreplica_n sg13_lv_nmos $w [size xreplica_n l] 1 0 $y0 0
set y [strap 0 $y0 $w [size xreplica_n l] 1 0 0 1]
set column [column_x 0 [size xreplica_n l] 1 1]
rect metal1 -0.13 [expr {$y - 0.08}] [expr {$bias_x + 0.2}] [expr {$y + 0.08}]
rect metal1 [expr {$column - 0.13}] [expr {$y - 0.2}] [expr {$bias_x + 0.2}] [expr {$y + 0.08}]
rect metal1 [expr {$column - 0.13}] [expr {$y0 + 0.3}] [expr {$column + 0.13}] $y
stack $bias_x $y 1 4
rect metal1 [expr {-$column - 0.13}] [lindex $rail_bottom 1] [expr {-$column + 0.13}] [expr {$y0 - 0.3}]

set w [size xreplica_p w]
set y0 [expr {($p_gate_b + [lindex $rail_well_top 0]) / 2.0}]
mos xreplica_p sg13_lv_pmos $w [size xreplica_p l] 1 0 $y0 0
set y [strap 0 $y0 $w [size xreplica_p l] 1 0 0 -1]
set column [column_x 0 [size xreplica_p l] 1 0]
rect metal1 [expr {-$bias_x - 0.2}] [expr {$y - 0.08}] 0.13 [expr {$y + 0.08}]
rect metal1 [expr {-$bias_x - 0.2}] [expr {$y - 0.08}] [expr {$column + 0.13}] [expr {$y + 0.2}]
rect metal1 [expr {$column - 0.13}] $y [expr {$column + 0.13}] [expr {$y0 - 0.3}]
stack [expr {-$bias_x}] $y 1 4
rect metal1 [expr {-$column - 0.13}] [expr {$y0 + 0.3}] [expr {-$column + 0.13}] [lindex $rail_well_top 0]

# BIAS RESISTORS
# Feed resistors start at the centre line in the middle band, gate-bias resistors in the bands
# beyond each half, with the bias node at their inner ends
resistor xfeed_p 0.5 $feed_p_l [expr {-1.0 - $feed_p_l / 2.0}] 0
resistor xfeed_n 0.5 $feed_n_l [expr {1.0 + $feed_n_l / 2.0}] 0
set x [expr {1.5 + $bias_l / 2.0}]
resistor xbias_n2 0.5 $bias_l [expr {-$x}] $band_bottom
resistor xbias_n1 0.5 $bias_l $x $band_bottom
resistor xbias_p2 0.5 $bias_l [expr {-$x}] $band_top
resistor xbias_p1 0.5 $bias_l $x $band_top

stack $bias_x 0 1 4
stack [expr {-$bias_x}] 0 1 4
rect metal1 [expr {$feed_n_end - 0.15}] 0 [expr {$feed_n_end + 0.15}] [lindex $rail_well_bottom 0]
rect metal1 [expr {-$feed_p_end - 0.15}] [lindex $rail_middle 1] [expr {-$feed_p_end + 0.15}] 0
rect metal4 [expr {$bias_x - 0.2}] $band_bottom [expr {$bias_x + 0.2}] 0
rect metal4 [expr {-$bias_x - 0.2}] 0 [expr {-$bias_x + 0.2}] $band_top
foreach y [list $band_bottom $band_top] {
    rect metal1 -1.37 [expr {$y - 0.15}] 1.37 [expr {$y + 0.15}]
}
stack $bias_x $band_bottom 1 4
stack [expr {-$bias_x}] $band_top 1 4
mirror_stack $bias_end $band_bottom 1 5
mirror_stack $bias_end $band_top 1 5
mirror_rect metal5 [expr {$bias_end - 0.2}] [expr {$band_bottom - 0.2}] [expr {$cap_inner + 0.3}] [expr {max(-$cap_y - $cap_half + 0.5, $band_bottom + 0.2)}]
mirror_rect metal5 [expr {$bias_end - 0.2}] [expr {min($cap_y + $cap_half - 0.5, $band_top - 0.2)}] [expr {$cap_inner + 0.3}] [expr {$band_top + 0.2}]

# COUPLING CAPACITORS
# Top plates on the tank side: tp on the left, tn on the right, joined on TopMetal1 and strapped
# to the risers
capacitor xcouple_n2 $cap_w $cap_l [expr {-$cap_x}] [expr {-$cap_y}]
capacitor xcouple_p2 $cap_w $cap_l [expr {-$cap_x}] $cap_y
capacitor xcouple_n1 $cap_w $cap_l $cap_x [expr {-$cap_y}]
capacitor xcouple_p1 $cap_w $cap_l $cap_x $cap_y
set plate_gap [expr {$cap_y - $plate_half}]
mirror_rect metal6 [expr {$cap_inner + 0.6}] [expr {-$plate_gap - 0.05}] $cap_x [expr {$plate_gap + 0.05}]
mirror_rect metal6 [expr {$riser_x - 1.0}] -1.0 [expr {$cap_inner + 0.6}] 1.0

# LABELS
label_on tp metal6 [expr {-$cap_inner / 2.0}] 0
label_on tn metal6 [expr {$cap_inner / 2.0}] 0
label_on ct metal3 [expr {-$pseudo_n_x}] $ct_y
label_on vdd metal2 [column_x [expr {-$pseudo_p_x}] $pseudo_p_l $pseudo_p_nf 0] [lindex $rail_well_top 0]
label_on vss metal2 [column_x [expr {-$pseudo_n_x}] $pseudo_n_l $pseudo_n_nf 0] [lindex $rail_bottom 1]
label_on gate_n1 metal5 [expr {$cap_inner / 2.0}] $n_gate_a
label_on gate_n2 metal5 [expr {-$cap_inner / 2.0}] $n_gate_b
label_on gate_p1 metal5 [expr {$cap_inner / 2.0}] $p_gate_a
label_on gate_p2 metal5 [expr {-$cap_inner / 2.0}] $p_gate_b
label_on bias_n metal4 $bias_x [expr {$band_bottom + 2.0}]
label_on bias_p metal4 [expr {-$bias_x}] [expr {$band_top - 2.0}]
label_on sn metal3 [expr {-$pseudo_n_x}] $n_y
label_on sp metal3 [expr {-$pseudo_p_x}] $p_y

# CHECK AND WRITE
select top cell
drc on
drc check
drc catchup
set errors [drc listall why]
puts "Magic DRC: [expr {[llength $errors] / 2}] rules broken"
foreach {why boxes} $errors {
    puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
}
select top cell
puts "vco_core: [box width] x [box height] um"

# OWN EXTRACTION
# Flat and with merged fingers, so that the whole-VCO benches simulate about twenty devices
# rather than a hundred
write_merged_netlist vco_core {tp tn ct vdd vss} $root/build/layout/vco_core $extracted

file mkdir [file dirname $output]
gds write $output

} message]} {
    puts stderr "layout/vco_core.tcl: $message"
    exit 1
}

# EXTBLOCK
# Magic leaves the rppd EXTBlock (111/0) out of its GDS, so it is added here over each resistor's
# poly, 0.18 um beyond it as the kit's cell draws it.
set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("vco_core")
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
print(f"EXTBlock added over {block.count()} resistors")
}
if {[catch {exec $env(PYTHON_EXE) -c $script $output} message]} {
    puts stderr "layout/vco_core.tcl: $message"
    exit 1
}
puts $message
exit 0
