set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path $root/build/layout/vco_bank.gds
set netlist_path $root/build/extracted/vco_bank_merged.spice
source $root/layout/extract.tcl
file delete $gds_path
file mkdir [file dirname $gds_path]

# FLOORPLAN
# x = 0 is the tp/tn centre line, tp on the left. The cells are rows at the pitch below, MSB
# (cell1) above the LSB (cell0) and MSB (cell2) under it. The fixed capacitor sits above the
# rows and the inverters below them.
set pitch 15.0
set rows [list cell1 1 $pitch cell0 0 0.0 cell2 1 [expr {-$pitch}]]
set res_l 13.03           ;# bias resistor segment
set res_x 11.4            ;# bias resistor centre
set cap_x 21.05           ;# unit capacitor centre
set plate_x 16.6          ;# via stack to the bottom plate
set bar_x 5.05            ;# switch diffusion bars
set ring_x 6.2            ;# tie ring centre line
set bit_x {b0 14.1 b1 15.6}
set gate_x {gate0 -0.6 gate1 0.6}
set column_half 2.0       ;# TopMetal1 tank columns
set fixed_y [expr {1.5 * $pitch + 7.0}]
set fixed_w 6.0             ;# fixed capacitor side, as in cells/vco_bank.spice
set inverter_x {0 -3.0 1 3.0}
set nmos_y [expr {-1.5 * $pitch - 2.0}]
set pmos_y [expr {$nmos_y - 2.6}]

# DRAWING HELPERS
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# A shape given on the tn side (right) is painted again mirrored onto the tp side.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal level $from up to $to, below TopMetal1
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square m$level $x $y 0.5
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.3
    }
}

# Tie of diffusion, a contact area 0.1 um inside it and Metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

proc put_cell {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc body {} {
    global pitch rows res_l res_x cap_x plate_x bar_x ring_x bit_x gate_x column_half fixed_y fixed_w
    global inverter_x nmos_y pmos_y gds_path
    drc off
    load vco_bank -silent
    units microns

    # DEVICES
    set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8.77 l 0.13 nf 5 m 1 guard 0 \
        topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    # The schematic's bias resistor is 12 um bent seven times, which LVS takes as 104.26 um
    # (2 w + 0.18 um a bend). It is drawn as eight straight segments in series, each an eighth
    # of that, so that the merged length matches.
    set unit [magic::gencell_makecell sg13g2::cap_cmim w 10.08 l 6.5 doports 0]
    set fixed [magic::gencell_makecell sg13g2::cap_cmim w $fixed_w l $fixed_w doports 0]
    set bias [magic::gencell_makecell sg13g2::rppd w 0.5 l $res_l nx 8 m 1 guard 0 bar 0 vias 0 doports 0]
    set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.74 l 0.13 nf 1 m 1 guard 0 \
        topc 0 botc 1 viagate 0 viasrc 0 doports 0]
    set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.12 l 0.13 nf 1 m 1 guard 0 \
        topc 1 botc 0 viagate 0 viasrc 0 doports 0]
    load vco_bank -silent
    units microns

    # UNIT CELLS
    # The switch is turned so that its source and drain strips run across the centre line. Each
    # strip stays on Metal1 and leaves for the tp-side or tn-side bar by a via at its own end,
    # which keeps the two cell nodes from facing each other on Metal2 along the fingers. The gate
    # contacts at both ends are strapped under the switch.
    foreach {cell bit y} $rows {
        set n [string index $cell end]
        put_cell $switch switch$n 0 $y 90
        for {set k 0} {$k <= 5} {incr k} {
            set strip_y [expr {$y + ($k - 2.5) * 0.51}]
            set side [expr {$k % 2 ? 1 : -1}]
            rect m2 [expr {$side * 3.7}] [expr {$strip_y - 0.15}] [expr {$side * ($bar_x + 0.25)}] [expr {$strip_y + 0.15}]
            rect via1 [expr {$side * 3.8}] [expr {$strip_y - 0.1}] [expr {$side * 4.1}] [expr {$strip_y + 0.1}]
        }
        both m2 [expr {$bar_x - 0.25}] [expr {$y - $res_l / 2.0 - 0.5}] [expr {$bar_x + 0.25}] [expr {$y + 1.5}]
        both m1 4.525 [expr {$y - 2.15}] 4.82 [expr {$y + 1.15}]
        rect m1 -4.82 [expr {$y - 2.15}] 4.82 [expr {$y - 1.85}]
        set gate [dict get $gate_x gate$bit]
        stack $gate [expr {$y - 2.0}] 1 3

        # bias resistors, eight segments in series, inner end to the cell node and outer end to
        # the bit line
        put_cell $bias bias${n}_n $res_x $y
        put_cell $bias bias${n}_p [expr {-$res_x}] $y h
        set head [expr {$res_l / 2.0 + 0.25}]
        set head_y [expr {$y - $head}]
        for {set k 0} {$k < 7} {incr k} {
            set x [expr {$res_x - 3.43 + 0.98 * $k}]
            set end [expr {$k % 2 ? $head_y : $y + $head}]
            both m1 [expr {$x - 0.23}] [expr {$end - 0.145}] [expr {$x + 1.21}] [expr {$end + 0.145}]
        }
        set inner [expr {$res_x - 3.43}]
        set outer [expr {$res_x + 3.43}]
        set line [dict get $bit_x b$bit]
        both m2 [expr {$bar_x - 0.25}] [expr {$head_y - 0.25}] [expr {$inner + 0.25}] [expr {$head_y + 0.25}]
        both m2 [expr {min($outer, $line) - 0.25}] [expr {$head_y - 0.25}] [expr {max($outer, $line) + 0.25}] [expr {$head_y + 0.25}]
        foreach x [list $inner $outer] {
            both m1 [expr {$x - 0.23}] [expr {$head_y - 0.25}] [expr {$x + 0.23}] [expr {$head_y + 0.25}]
            both via1 [expr {$x - 0.1}] [expr {$head_y - 0.1}] [expr {$x + 0.1}] [expr {$head_y + 0.1}]
        }
        foreach x [list $line [expr {-$line}]] {
            stack $x $head_y 2 3
        }

        # capacitors, bottom plate (Metal5) reached by a stack beside it
        put_cell $unit top$n [expr {-$cap_x}] $y 90
        put_cell $unit bottom$n $cap_x $y 90
        both m2 $bar_x [expr {$y - 0.25}] $plate_x [expr {$y + 0.25}]
        foreach x [list $plate_x [expr {-$plate_x}]] {
            stack $x $y 2 5
        }
        both m5 [expr {$plate_x - 0.3}] [expr {$y - 1.0}] [expr {$cap_x - 3.0}] [expr {$y + 1.0}]
    }

    # BIT AND GATE LINES
    set top_row [expr {[lindex $rows 2] - $res_l / 2.0 - 0.25}]
    foreach {bit x} $bit_x {
        both m3 [expr {$x - 0.2}] [expr {$pmos_y - 0.5}] [expr {$x + 0.2}] $top_row
    }
    rect m3 [expr {[dict get $gate_x gate0] - 0.2}] [expr {$nmos_y + 0.8}] [expr {[dict get $gate_x gate0] + 0.2}] [expr {[lindex $rows 5] - 1.8}]
    rect m3 [expr {[dict get $gate_x gate1] - 0.2}] [expr {$nmos_y + 0.8}] [expr {[dict get $gate_x gate1] + 0.2}] [expr {[lindex $rows 2] - 1.8}]

    # TIE RING
    # Substrate ties on a 0.1 um grid around every switch and beside the inverter NMOS
    set ring_top [expr {[lindex $rows 2] + $pitch / 2.0}]
    set ring_bottom [expr {[lindex $rows end] - $pitch / 2.0}]
    for {set y $ring_bottom} {$y <= $ring_top} {set y [expr {$y + $pitch}]} {
        tie psd psc [expr {-$ring_x - 0.4}] [expr {$y - 0.4}] [expr {$ring_x + 0.4}] [expr {$y + 0.4}]
    }
    foreach x [list $ring_x [expr {-$ring_x}]] {
        tie psd psc [expr {$x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$x + 0.4}] [expr {$ring_top + 0.4}]
    }

    # INVERTERS
    # NMOS under the tie ring, PMOS below in a well with its tie at the bottom edge
    set well_top [expr {$pmos_y + 1.3}]
    set rail_y [expr {$pmos_y - 1.8}]
    foreach {bit x} $inverter_x {
        put_cell $nmos invert${bit}_n $x $nmos_y
        put_cell $pmos invert${bit}_p $x $pmos_y
        set source [expr {$x + 0.255}]
        set drain [expr {$x - 0.255}]
        rect m1 [expr {$source - 0.13}] [expr {$nmos_y + 0.2}] [expr {$source + 0.13}] [expr {$ring_bottom - 0.2}]
        rect m1 [expr {$source - 0.13}] [expr {$rail_y + 0.3}] [expr {$source + 0.13}] [expr {$pmos_y - 0.3}]
        rect m2 [expr {$drain - 0.1}] [expr {$pmos_y - 0.3}] [expr {$drain + 0.1}] [expr {$nmos_y + 1.0}]
        stack $drain [expr {$nmos_y + 1.0}] 2 3
        set gate [dict get $gate_x gate$bit]
        rect m3 [expr {$drain}] [expr {$nmos_y + 0.8}] $gate [expr {$nmos_y + 1.2}]

        # gate contacts joined between the devices, the input taken to the left
        rect m1 [expr {$x - 0.215}] [expr {$pmos_y + 0.675}] [expr {$x + 0.215}] [expr {$nmos_y - 0.485}]
        set input_y [expr {$bit ? $pmos_y - 0.2 : $pmos_y + 1.4}]
        set input_x [expr {$x - 1.3}]
        rect m1 [expr {$input_x - 0.2}] [expr {$pmos_y + 1.25}] $x [expr {$pmos_y + 1.55}]
        rect m1 [expr {$input_x - 0.2}] [expr {min($input_y, $pmos_y + 1.25)}] [expr {$input_x + 0.2}] [expr {$pmos_y + 1.55}]
        stack $input_x $input_y 1 4
        set line [dict get $bit_x b$bit]
        both m4 [expr {$line + 0.25}] [expr {$input_y - 0.2}] 0 [expr {$input_y + 0.2}]
        foreach x [list $line [expr {-$line}]] {
            stack $x $input_y 3 4
        }
    }
    tie nsd nsc -5.0 [expr {$rail_y - 0.5}] 5.0 [expr {$rail_y + 0.5}]
    rect nwell -5.5 [expr {$rail_y - 0.9}] 5.5 $well_top

    # FIXED CAPACITOR
    # Top plate to the tp column on TopMetal1, bottom plate to the tn column on Metal5
    put_cell $fixed fixed 0 $fixed_y
    rect m5 [expr {$fixed_w / 2 - 0.5}] [expr {$fixed_y - 1.0}] [expr {$cap_x + 1.0}] [expr {$fixed_y + 1.0}]
    rect via5 [expr {$cap_x - 0.6}] [expr {$fixed_y - 0.6}] [expr {$cap_x + 0.6}] [expr {$fixed_y + 0.6}]
    rect m6 [expr {-$cap_x - $column_half}] [expr {$fixed_y - 1.0}] [expr {1.0 - $fixed_w / 2}] [expr {$fixed_y + 1.0}]

    # TANK COLUMNS
    set column_bottom [expr {[lindex $rows end] - 4.5}]
    both m6 [expr {$cap_x - $column_half}] $column_bottom [expr {$cap_x + $column_half}] [expr {$fixed_y + 1.0}]

    # PORTS
    # vdd and vss are labelled on Metal1 stubs off the well tie and the tie ring
    rect m1 -1.7 [expr {$rail_y + 0.4}] -1.1 [expr {$rail_y + 1.0}]
    rect m1 -1.7 [expr {$ring_bottom - 1.0}] -1.1 [expr {$ring_bottom - 0.3}]
    foreach {name layer x y} [list \
            tp m6 [expr {-$cap_x}] 0 tn m6 $cap_x 0 \
            b0 m3 [expr {-[dict get $bit_x b0]}] [expr {$nmos_y + 1.0}] \
            b1 m3 [expr {-[dict get $bit_x b1]}] [expr {$nmos_y + 1.0}] \
            vdd m1 -1.4 [expr {$rail_y + 0.75}] vss m1 -1.4 [expr {$ring_bottom - 0.7}]] {
        pin $name $layer $x $y
        port make
    }

    # OWN EXTRACTION
    # Flat, with merged switch fingers and each bias resistor's segments joined, so that the
    # whole-VCO benches simulate a dozen devices rather than seventy
    select top cell
    write_merged_netlist vco_bank {tp tn b0 b1 vdd vss} $::root/build/layout/vco_bank $::netlist_path 1

    select top cell
    gds write $gds_path
    exec $::env(PYTHON_EXE) - $gds_path << $::gds_fixes
}

# GDS FIXES
# Magic writes no EXTBlock (111/0) over an rppd body, so one box is added over the segments of
# each resistor cell, 0.18 um beyond them as the kit's cell draws it. Magic reports a bad paint
# or label without failing, so the devices and port labels of the top cell are counted here.
set gds_fixes {
import collections
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body, block = layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(db.Region(cell.shapes(body)).bbox().enlarged(180))

top = layout.cell("vco_bank")
devices = collections.Counter(instance.cell.name.rsplit("_", 1)[0] for instance in top.each_inst())
expected = {"cap_cmim": 7, "rppd": 6, "sg13_lv_nmos": 5, "sg13_lv_pmos": 2}
if dict(devices) != expected:
    sys.exit(f"the top cell holds {dict(devices)}, not {expected}")
labels = {shape.text.string for layer in layout.layer_indexes()
          for shape in top.shapes(layer).each() if shape.is_text()}
missing = {"tp", "tn", "b0", "b1", "vdd", "vss"} - labels
if missing:
    sys.exit(f"no label for {sorted(missing)}")
layout.write(sys.argv[1])
}

if {[catch body message]} {
    puts stderr "vco_bank.tcl: $message"
    exit 1
}
quit -noprompt
