set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path $root/build/layout/vco_varactor.gds
set netlist_path $root/build/extracted/vco_varactor.spice
set work $root/build/layout/vco_varactor
file delete -force $work
file mkdir $work [file dirname $gds_path] [file dirname $netlist_path]
cd $work

set pairs 26
set pitch 12.07 ;# psd tabs of neighbouring varicaps abut, so their pSD merges

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A shape given on the tn side (right) is painted again mirrored onto the tp side.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

proc put_cell {cell name x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc row_y {k} {
    global pairs pitch
    return [expr {($k - ($pairs + 1) / 2.0) * $pitch}]
}

proc body {} {
    global pairs gds_path
    drc off
    load vco_varactor -silent
    units microns

    # DEVICES
    set varicap [magic::gencell_makecell sg13g2::SVaricap w 9.74 l 0.5 nx 1]
    set coupling [magic::gencell_makecell sg13g2::cap_cmim w 35 l 35]
    set bias [magic::gencell_makecell sg13g2::rppd w 0.5 l 6.4 bar 0]
    load vco_varactor -silent
    units microns

    # VARICAP COLUMN
    # The cell has G2 on its left finger and G1 on its right. Odd pairs take gate_p on G1,
    # so they are flipped and every gate_p finger lies on the tp side (left).
    set top [expr {ceil(([row_y $pairs] + 5.45) * 10) / 10.0}]
    for {set k 1} {$k <= $pairs} {incr k} {
        set y [row_y $k]
        set odd [expr {$k % 2}]
        put_cell $varicap pair$k 0 $y $odd

        # gate stubs: the top bar is gate_p when the cell is upright, the bottom bar when it is flipped
        set bar_p [expr {$odd ? $y - 5.32 : $y + 5.32}]
        set bar_n [expr {$odd ? $y + 5.32 : $y - 5.32}]
        rect m1 -0.5 [expr {$bar_p - 0.2}] -2.6 [expr {$bar_p + 0.2}]
        rect via1 -1.9 [expr {$bar_p - 0.2}] -2.5 [expr {$bar_p + 0.2}]
        rect m1 0.5 [expr {$bar_n - 0.2}] 2.6 [expr {$bar_n + 0.2}]
        rect via1 1.9 [expr {$bar_n - 0.2}] 2.5 [expr {$bar_n + 0.2}]

        # well contact to vtune, on the left of an upright cell
        set side [expr {$odd ? 1 : -1}]
        rect m1 [expr {$side * 0.845}] [expr {$y - 0.3}] [expr {$side * 4.5}] [expr {$y + 0.3}]
    }

    # GATE BUSES AND VTUNE
    # Each gate bus is Metal2 and Metal3 in parallel, 1.6 um wide, 156 um from the centre feed
    # to either end, with via2 along its whole length. Metal2 alone at 0.8 um left about 5.7 ohm
    # in series with each half's gates, about 4% of the tank's Q at slow_hot; these two layers
    # leave about 1.4 ohm. A third layer would halve that again for twice the added fixed
    # capacitance. The via2 strip keeps off the via1 stubs. The vtune bus keeps 0.6 um from the
    # gate bus, whose coupling to it is fixed gate capacitance.
    both m2 1.8 [expr {-$top}] 3.4 $top
    both m3 1.8 [expr {-$top}] 3.4 $top
    both via2 2.75 [expr {-$top + 0.2}] 3.25 [expr {$top - 0.2}]
    both m1 4.0 [expr {-$top - 2}] 4.5 [expr {$top + 2}]
    rect m1 -4.5 [expr {$top + 1}] 4.5 [expr {$top + 2}]
    rect m1 -4.5 [expr {-$top - 1}] 4.5 [expr {-$top - 2}]

    # SUBSTRATE TIE RING
    set ring [expr {$top + 3.5}]
    both psc 5.0 [expr {-$ring - 0.8}] 5.8 [expr {$ring + 0.8}]
    rect psc -5.8 $ring 5.8 [expr {$ring + 0.8}]
    rect psc -5.8 [expr {-$ring}] 5.8 [expr {-$ring - 0.8}]

    # COUPLING CAPACITORS
    # The bottom plate (C2, Metal5) is the gate side. It is reached from the gate bus by a
    # Metal2 strap and a via stack beside the plate.
    set cap_x 26.6
    put_cell $coupling couple_n $cap_x 0 0
    put_cell $coupling couple_p [expr {-$cap_x}] 0 1
    both m2 2.6 -1.0 8.6 1.0
    both via2 7.0 -0.9 8.4 0.9
    both via3 7.0 -0.9 8.4 0.9
    both via4 7.0 -0.9 8.4 0.9
    both m5 6.8 -1.0 8.6 1.0

    # GATE BIAS RESISTORS
    # R1 (top) is the gate end. R2 and the guard ring are tied to vss.
    set res_x 10.0
    set res_y -23.47
    put_cell $bias bias_n $res_x $res_y 0
    put_cell $bias bias_p [expr {-$res_x}] $res_y 1
    set pad [expr {$res_y + 3.44}]
    both m2 7.2 -1.0 8.2 [expr {$pad - 0.185}]
    both m2 7.2 [expr {$pad - 0.185}] [expr {$res_x + 0.18}] [expr {$pad + 0.185}]

    # The R2 pad is under the Metal2 minimum area, so it is enlarged
    both m2 [expr {$res_x - 0.18}] [expr {$res_y - 3.625}] [expr {$res_x + 0.18}] [expr {$res_y - 2.9}]

    # R2 to the guard ring, and the guard ring to the tie ring
    both m1 [expr {$res_x - 0.23}] [expr {$res_y - 3.4}] [expr {$res_x + 0.23}] [expr {$res_y - 4.2}]
    both m1 5.0 [expr {$res_y - 0.5}] [expr {$res_x - 0.8}] [expr {$res_y + 0.5}]

    # PORTS AND INNER NETS
    foreach {name layer x y} [list \
            tp m6 [expr {-$cap_x}] 0 tn m6 $cap_x 0 \
            vtune m1 4.25 [expr {[row_y 1] + 2}] vss m1 6.5 $res_y] {
        pin $name $layer $x $y
        port make
    }
    pin gate_p m2 -2.2 [expr {[row_y 1] + 2}]
    pin gate_n m2 2.2 [expr {[row_y 1] + 2}]

    select top cell

    # EXTRACTION
    # Magic finds no varactor once the GDS has been written in the same session, so the
    # extraction comes first.
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o hierarchy.spice
    write_netlist hierarchy.spice $::netlist_path $varicap [cellname list property $varicap parameters]

    gds write $gds_path
    exec $::env(PYTHON_EXE) - $gds_path << $::gds_fixes
}

# OWN NETLIST
# Magic writes each varicap finger as a two-terminal device. Each SVaricap cell becomes one
# sg13_hv_svaricap of the sizes it was generated with, on the nets that Magic found for its
# G1, W and G2 and with bn on the substrate. Every capacitance that Magic extracted outside the
# varicap cells is kept, and the other devices are taken as written.
proc node_name {name} {
    return [string trim [regsub -all {[^A-Za-z0-9_]+} $name _] _]
}

proc write_netlist {source target varicap sizes} {
    set file [open $source]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    set file [open $varicap.ext]
    regexp -line {^substrate "([^"]+)"} [read $file] - substrate
    close $file

    set circuits [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set circuits $name ports [lrange $words 2 end]
                dict set circuits $name lines {}
            }
            .ends - .end - "" - {[*]*} {}
            default {dict with circuits $name {lappend lines $words}}
        }
    }

    set devices {}
    set terminals {vss}
    set wires {}
    set joined [dict create]
    foreach words [dict get $circuits vco_varactor lines] {
        set instance [string range [lindex $words 0] 1 end]
        switch -glob -- [lindex $words 0] {
            C* {
                lappend wires [lrange $words 1 3]
                continue
            }
            X* {}
            default {error "vco_varactor holds [lindex $words 0], which has no place in the netlist"}
        }
        set cell [lindex $words end]
        if {![dict exists $circuits $cell]} {error "no subcircuit $cell in $source"}
        set map [dict create]
        foreach port [dict get $circuits $cell ports] net [lrange $words 1 end-1] {dict set map $port $net}
        set fingers {}
        set count 0
        foreach inner [dict get $circuits $cell lines] {
            set values [lsearch -all -inline [lrange $inner 1 end] *=*]
            set nodes {}
            foreach word [lsearch -all -inline -not [lrange $inner 1 end] *=*] {
                lappend nodes [expr {[dict exists $map $word] ? [dict get $map $word] : "$instance/$word"}]
            }
            switch -glob -- [lindex $inner 0] {
                C* {
                    # The kit's varicap model holds the capacitance between its own gates, well
                    # and substrate, so what Magic finds inside the varicap cell is left out.
                    if {$cell ne $varicap} {
                        lappend wires [list {*}[lrange $nodes 0 1] [lindex $inner 3]]
                    }
                }
                N* {lappend fingers [lindex $inner 1] [lindex $inner 2]}
                X* {
                    set model [lindex $inner [llength $nodes]]
                    set nodes [lmap node [lrange $nodes 0 end-1] {node_name $node}]
                    lappend devices [join [list X$instance[expr {$count ? "_$count" : ""}] {*}$nodes $model {*}$values]]
                    lappend terminals {*}$nodes
                    incr count
                }
                default {error "$cell holds [lindex $inner 0], which has no place in the netlist"}
            }
        }
        if {$cell ne $varicap} {
            if {$fingers ne ""} {error "$cell holds varicap fingers but is no SVaricap"}
            continue
        }
        if {[lsort $fingers] ne {G1 G2 W W}} {error "$instance has the fingers $fingers"}

        # Magic leaves the upper p+ tab of the cell a node of its own, though it lies in the
        # substrate as the lower one does. It is joined to bn, as a flat extraction finds it.
        set bn [dict get $map $substrate]
        foreach port [dict get $circuits $cell ports] {
            if {$port ni [list G1 G2 W $substrate]} {
                set tab [dict get $map $port]
                if {![string match $instance/* $tab]} {error "the p+ tab of $instance is on $tab"}
                dict set joined $tab $bn
            }
        }
        set nodes [lmap port {G1 W G2} {node_name [dict get $map $port]}]
        lappend nodes [node_name $bn]
        lappend devices [format "X%s %s sg13_hv_svaricap l=%gu w=%gu Nx=%d" $instance [join $nodes] \
                [dict get $sizes l] [dict get $sizes w] [dict get $sizes nx]]
        lappend terminals {*}$nodes
    }

    set pairs {}
    foreach wire $wires {
        lassign $wire a b farads
        if {![regexp {^-?[0-9.e+-]+f$|^-?0$} $farads]} {error "capacitance $farads is not in fF"}
        set ends {}
        foreach node [list $a $b] {
            lappend ends [node_name [expr {[dict exists $joined $node] ? [dict get $joined $node] : $node}]]
        }
        if {[lindex $ends 0] ne [lindex $ends 1] && [string trimright $farads f] > 0} {
            lappend pairs [list {*}[lsort $ends] $farads]
        }
    }

    foreach {model count} [list sg13_hv_svaricap $::pairs cap_cmim 2 rppd 2] {
        set found [llength [lsearch -all $devices "* $model *"]]
        if {$found != $count} {error "Magic's netlist holds $found $model, not $count"}
    }

    set out [list "* vco_varactor, from Magic's extraction by layout/vco_varactor.tcl" \
            ".subckt vco_varactor tp tn vtune vss" {*}[lsort -dictionary $devices]]
    set n 0
    foreach pair [lsort -dictionary $pairs] {lappend out "Cw[incr n] [join $pair]"}

    # ngspice needs a DC path from a node that only capacitors reach, such as an rppd body
    set n 0
    foreach node [lsort -unique [concat {*}[lmap pair $pairs {lrange $pair 0 1}]]] {
        if {$node ni $terminals && $node ni {tp tn vtune vss}} {lappend out "Rfloat[incr n] $node vss 1e15"}
    }
    lappend out ".ends vco_varactor"
    set file [open $target w]
    puts $file [join $out \n]
    close $file
}

# GDS FIXES
# Magic writes neither the SVaricap text (63/0) by which the kit's LVS deck finds a varicap,
# nor the EXTBlock (111/0) of an rppd body. Both are added to the generated cells.
set gds_fixes {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
active, body = layout.layer(1, 0), layout.layer(128, 0)
text, block = layout.layer(63, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("SVaricap_"):
        for shape in db.Region(cell.shapes(active)).merged().each():
            edge = shape.bbox()
            cell.shapes(text).insert(db.Text("SVaricap", edge.left, edge.center().y))
    elif cell.name.startswith("rppd_"):
        cell.shapes(block).insert(db.Region(cell.shapes(body)).sized(180))
layout.write(sys.argv[1])
}

if {[catch body message]} {
    puts stderr "vco_varactor.tcl: $message"
    exit 1
}
quit -noprompt
