set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path $root/build/layout/vco_bank.gds
set netlist_path $root/build/extracted/vco_bank_merged.spice
source $root/layout/extract.tcl
file delete $gds_path
file mkdir [file dirname $gds_path]

# FLOORPLAN
# x = 0 is the tp/tn centre line, tp on the left. The cells are rows at the pitch below, MSB
# (cell1) above the LSB (cell0) and MSB (cell2) under it. The fixed capacitor sits above the
# rows. The bit controls sit below them, bit 0 on the tp side and bit 1 mirrored on the tn side,
# with their devices, tracks, resistors and capacitors in bands from the top down.
set pitch 15.0
set rows [list cell1 1 $pitch cell0 0 0.0 cell2 1 [expr {-$pitch}]]
set finger 8.27           ;# switch finger, as in cells/vco_bank.spice
set unit_w 9.5            ;# unit capacitor w, as in cells/vco_bank.spice
set res_l 10.03           ;# bias resistor segment
set res_x 11.4            ;# bias resistor centre
set cap_x 21.05           ;# unit capacitor centre
set plate_x 16.6          ;# via stack to the bottom plate
set bar_x 5.05            ;# switch diffusion bars
set ring_x 6.2            ;# tie ring centre line
set bias_x {0 14.1 1 15.6} ;# plate_bias lines
set gate_x {gate0 -0.6 gate1 0.6}
set column_half 2.0       ;# TopMetal1 tank columns
set fixed_y [expr {1.5 * $pitch + 7.0}]
set fixed_w 7.0           ;# fixed capacitor side, as in cells/vco_bank.spice

# BIT CONTROL FLOORPLAN
# Metal4 tracks, those above the devices first, then those below them. A side track holds the
# net of its own bit, a full track spans both sides.
set track_y {plate_bias0 -24.0 plate_bias1 -25.0 gate -26.0 bit -27.0
    bias_local -39.0 ct -40.0 gate_local -41.0 bit_local -42.0 vss -43.0 vdd -44.0}
set contact_y -28.5       ;# gate contacts of every control device
# device, u (distance from the centre line), w, l, gate track, tracks of the inner and outer diffusion
set control_devices {
    invert_n 2.0 2.96 0.13 bit gate_local vss
    invert_p 3.8 4.48 0.13 bit gate_local vdd
    pass_p   5.3 8.0  0.13 gate ct bias_local
    pass_n   7.3 8.0  0.13 bit bias_local ct
    pull     9.0 {1.0 2.0} 1.0 gate bias_local vss
}
set riser_u {bit 11.5 gate 12.4 bias 13.3} ;# Metal3 risers joining the tracks above and below
set resistor_top -45.5    ;# heads of the control resistors
# resistor, centre u, segment l per bit, nets of the inner and outer terminal
set control_resistors {
    filter 4.5 {13.03 13.03} pin bit_local
    trim 12.6 {13.03 13.03} gate_local ct
    lift 20.7 {13.03 6.61} ct bias_local
}
set input_u 6.0
set input_y -66.5
set hold_u 15.05          ;# the two hold plates, 29.48 um wide on Metal5, 0.62 um apart (M5.f 0.6)
set hold_y -88.5
set hold_riser_u 27.0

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
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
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
    global pitch rows finger unit_w res_l res_x cap_x plate_x bar_x ring_x bias_x gate_x column_half
    global fixed_y fixed_w gds_path
    drc off
    load vco_bank -silent
    units microns

    # DEVICES
    set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger l 0.13 nf 5 m 1 guard 0 \
        topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    # The schematic's bias resistor is 9 um bent seven times, which LVS takes as 80.26 um
    # (2 w + 0.18 um a bend). It is drawn as eight straight segments in series, each an eighth
    # of that, so that the merged length matches. The control resistors are drawn the same way.
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l 6.5 doports 0]
    set fixed [magic::gencell_makecell sg13g2::cap_cmim w $fixed_w l $fixed_w doports 0]
    set bias [magic::gencell_makecell sg13g2::rppd w 0.5 l $res_l nx 8 m 1 guard 0 bar 0 vias 0 doports 0]
    load vco_bank -silent
    units microns

    # UNIT CELLS
    # The switch is turned so that its source and drain strips run across the centre line. Each
    # strip stays on Metal1 and leaves for the tp-side or tn-side bar by a via at its own end,
    # which keeps the two cell nodes from facing each other on Metal2 along the fingers. The gate
    # contacts at both ends are strapped under the switch.
    set edge [expr {$finger / 2.0}]
    foreach {cell bit y} $rows {
        set n [string index $cell end]
        put_cell $switch switch$n 0 $y 90
        for {set k 0} {$k <= 5} {incr k} {
            set strip_y [expr {$y + ($k - 2.5) * 0.51}]
            set side [expr {$k % 2 ? 1 : -1}]
            rect m2 [expr {$side * ($edge - 0.685)}] [expr {$strip_y - 0.15}] [expr {$side * ($bar_x + 0.25)}] [expr {$strip_y + 0.15}]
            rect via1 [expr {$side * ($edge - 0.585)}] [expr {$strip_y - 0.1}] [expr {$side * ($edge - 0.285)}] [expr {$strip_y + 0.1}]
        }
        both m2 [expr {$bar_x - 0.25}] [expr {$y - $res_l / 2.0 - 0.5}] [expr {$bar_x + 0.25}] [expr {$y + 1.5}]
        both m1 [expr {$edge + 0.14}] [expr {$y - 2.15}] [expr {$edge + 0.435}] [expr {$y + 1.15}]
        rect m1 [expr {-$edge - 0.435}] [expr {$y - 2.15}] [expr {$edge + 0.435}] [expr {$y - 1.85}]
        set gate [dict get $gate_x gate$bit]
        stack $gate [expr {$y - 2.0}] 1 3

        # bias resistors, eight segments in series, inner end to the cell node and outer end to
        # the plate_bias line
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
        set line [dict get $bias_x $bit]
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
        name_net cell${n}_p m2 [expr {-$bar_x - 2.0}] $y
        name_net cell${n}_n m2 [expr {$bar_x + 2.0}] $y
    }

    # PLATE BIAS AND GATE LINES
    set top_row [expr {[lindex $rows 2] - $res_l / 2.0 - 0.25}]
    foreach {bit x} $bias_x {
        set y [track plate_bias$bit]
        both m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] $top_row
        foreach u [list $x [expr {-$x}]] {
            stack $u $y 3 4
        }
    }
    rect m3 [expr {[dict get $gate_x gate0] - 0.2}] [expr {[track gate] - 0.25}] [expr {[dict get $gate_x gate0] + 0.2}] [expr {[lindex $rows 5] - 1.8}]
    rect m3 [expr {[dict get $gate_x gate1] - 0.2}] [expr {[track gate] - 0.25}] [expr {[dict get $gate_x gate1] + 0.2}] [expr {[lindex $rows 2] - 1.8}]
    foreach x [dict values $gate_x] {
        stack $x [track gate] 3 4
    }

    # TIE RING
    # Substrate ties on a 0.1 um grid around every switch
    set ring_top [expr {[lindex $rows 2] + $pitch / 2.0}]
    set ring_bottom [expr {[lindex $rows end] - $pitch / 2.0}]
    for {set y $ring_bottom} {$y <= $ring_top} {set y [expr {$y + $pitch}]} {
        tie psd psc [expr {-$ring_x - 0.4}] [expr {$y - 0.4}] [expr {$ring_x + 0.4}] [expr {$y + 0.4}]
    }
    foreach x [list $ring_x [expr {-$ring_x}]] {
        tie psd psc [expr {$x - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$x + 0.4}] [expr {$ring_top + 0.4}]
    }

    # BIT CONTROLS
    # The ring's bottom edge reaches the vss track by a Metal3 line on the centre line.
    rect via1 -0.1 [expr {$ring_bottom - 0.1}] 0.1 [expr {$ring_bottom + 0.1}]
    rect m2 -0.15 [expr {$ring_bottom - 0.25}] 0.15 [expr {$ring_bottom + 0.25}]
    rect via2 -0.1 [expr {$ring_bottom - 0.1}] 0.1 [expr {$ring_bottom + 0.1}]
    rect m3 -0.13 [expr {[track vss] - 0.25}] 0.13 [expr {$ring_bottom + 0.2}]
    stack_via 0 [track vss] 3
    controls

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
    # vss is labelled on a Metal1 stub off the tie ring, b0 and b1 on the filter resistors' inner ends
    rect m1 -1.7 [expr {$ring_bottom - 1.0}] -1.1 [expr {$ring_bottom - 0.3}]
    foreach {name layer x y} [list \
            tp m6 [expr {-$cap_x}] 0 tn m6 $cap_x 0 \
            ct m4 2.0 [track ct] vdd m4 0 [track vdd] vss m1 -1.4 [expr {$ring_bottom - 0.7}]] {
        pin $name $layer $x $y
        port make
    }
    foreach {name x} $::pin_x {
        box values [snap [expr {$x - 0.2}]]um [snap [expr {$::pin_y - 0.2}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$::pin_y + 0.2}]]um
        label $name c m3
        port make
    }
    foreach {bit side} {0 -1 1 1} {
        name_net gate$bit m4 [expr {$side * 5.0}] [track gate]
        name_net bit$bit m4 [expr {$side * 5.0}] [track bit]
        name_net plate_bias$bit m4 0 [track plate_bias$bit]
    }

    # OWN EXTRACTION
    # Flat, with merged switch fingers and each resistor's segments joined, so that the whole-VCO
    # benches simulate a few dozen devices rather than a hundred
    select top cell
    write_merged_netlist vco_bank {tp tn ct b0 b1 vdd vss} $::root/build/layout/vco_bank $::netlist_path 1

    select top cell
    gds write $gds_path
    exec $::env(PYTHON_EXE) - $gds_path << $::gds_fixes
}

proc track {name} {
    dict get $::track_y $name
}

# Via from Metal(level) to Metal(level + 1) with 0.5 um pads, as one step of a stack
proc stack_via {x y level} {
    square m$level $x $y 0.5
    square m[expr {$level + 1}] $x $y 0.5
    square via$level $x $y 0.3
}

# Label on a net inside the block, so that the extraction keeps its name
proc name_net {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Metal2 line 0.26 um wide from a diffusion strip down to its track, where it turns up to Metal4
proc drop {x from to} {
    rect m2 [expr {$x - 0.13}] [expr {$to - 0.2}] [expr {$x + 0.13}] $from
    rect via2 [expr {$x - 0.1}] [expr {$to - 0.1}] [expr {$x + 0.1}] [expr {$to + 0.1}]
    rect m3 [expr {$x - 0.13}] [expr {$to - 0.3}] [expr {$x + 0.13}] [expr {$to + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$to - 0.1}] [expr {$x + 0.1}] [expr {$to + 0.1}]
    rect m4 [expr {$x - 0.2}] [expr {$to - 0.2}] [expr {$x + 0.2}] [expr {$to + 0.2}]
}

# Metal3 line 0.3 um wide between two points on one x, with a via to the track at its end
proc rise {x from to} {
    rect m3 [expr {$x - 0.15}] [expr {min($from, $to) - 0.25}] [expr {$x + 0.15}] [expr {max($from, $to) + 0.25}]
    stack_via $x $to 3
}

proc controls {} {
    global control_devices control_resistors riser_u resistor_top input_u input_y hold_u hold_y
    global hold_riser_u contact_y pin_x pin_y
    set full {plate_bias0 plate_bias1 ct vss vdd}
    set pin_x {}
    foreach {bit side} {0 -1 1 1} {
        set input [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10 doports 0]
        set hold [magic::gencell_makecell sg13g2::cap_cmim w 28.28 l 28.28 doports 0]
        load vco_bank -silent
        units microns

        # TRACKS
        foreach name {gate bit bias_local gate_local bit_local} reach {12.7 11.8 24.4 27.3 11.8} {
            set y [track $name]
            rect m4 [expr {$side * 0.5}] [expr {$y - 0.2}] [expr {$side * $reach}] [expr {$y + 0.2}]
        }

        # DEVICES
        # Gate contacts on one line at the top, each taken up to its track on Metal3. Each
        # diffusion strip leaves at its lower end on Metal2 for its track below.
        foreach {name u w l gate inner outer} $control_devices {
            if {[llength $w] > 1} {
                set w [lindex $w $bit]
            }
            set type [expr {[string match *_p $name] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            set device [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 m 1 guard 0 \
                topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
            load vco_bank -silent
            units microns
            set x [expr {$side * $u}]
            set centre [expr {$contact_y - $w / 2.0 - 0.125}]
            put_cell $device ${name}$bit $x $centre
            rect m1 [expr {$x - 0.13}] [expr {$contact_y - 0.08}] [expr {$x + 0.13}] [expr {$contact_y + 0.5}]
            rect via1 [expr {$x - 0.1}] [expr {$contact_y + 0.2}] [expr {$x + 0.1}] [expr {$contact_y + 0.4}]
            rect m2 [expr {$x - 0.15}] [expr {$contact_y + 0.05}] [expr {$x + 0.15}] [expr {$contact_y + 0.55}]
            rect via2 [expr {$x - 0.1}] [expr {$contact_y + 0.2}] [expr {$x + 0.1}] [expr {$contact_y + 0.4}]
            rect m3 [expr {$x - 0.13}] [expr {$contact_y + 0.15}] [expr {$x + 0.13}] [expr {[track $gate] + 0.2}]
            rect via3 [expr {$x - 0.1}] [expr {[track $gate] - 0.1}] [expr {$x + 0.1}] [expr {[track $gate] + 0.1}]
            rect m4 [expr {$x - 0.2}] [expr {[track $gate] - 0.2}] [expr {$x + 0.2}] [expr {[track $gate] + 0.2}]
            set offset [expr {$l > 0.5 ? 0.69 : 0.255}]
            set bottom [expr {$centre - $w / 2.0 - 0.025}]
            foreach du [list [expr {-$offset}] $offset] net [list $inner $outer] {
                set strip [expr {$side * ($u + $du)}]
                rect via1 [expr {$strip - 0.1}] [expr {$bottom + 0.05}] [expr {$strip + 0.1}] [expr {$bottom + 0.25}]
                drop $strip [expr {$bottom + 0.3}] [track $net]
            }
        }

        # WELL AND ITS TIE
        # One well for both PMOS, its tie below the pass device and taken out on Metal1 to the
        # vdd track clear of the diffusion lines
        set tie_y -37.9
        rect nwell [expr {$side * 3.0}] [expr {$tie_y - 0.9}] [expr {$side * 6.1}] -28.0
        tie nsd nsc [expr {$side * 3.3}] [expr {$tie_y - 0.5}] [expr {$side * 5.8}] [expr {$tie_y + 0.5}]
        rect m1 [expr {$side * 5.8}] [expr {$tie_y - 0.2}] [expr {$side * 10.63}] [expr {$tie_y + 0.2}]
        rect m1 [expr {$side * 10.37}] [expr {[track vdd] - 0.25}] [expr {$side * 10.63}] $tie_y
        stack [expr {$side * 10.5}] [track vdd] 1 4

        # RISERS
        foreach {net u} $riser_u {
            set x [expr {$side * $u}]
            switch $net {
                bit {rise $x [track bit_local] [track bit]; stack_via $x [track bit_local] 3}
                gate {rise $x [track gate_local] [track gate]; stack_via $x [track gate_local] 3}
                bias {rise $x [track bias_local] [track plate_bias$bit]; stack_via $x [track bias_local] 3}
            }
        }

        # RESISTORS
        # Eight segments in series with both ends at the top, each end taken up to its track
        foreach {name u lengths inner outer} $control_resistors {
            set l [lindex $lengths $bit]
            set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $l nx 8 m 1 guard 0 bar 0 vias 0 doports 0]
            load vco_bank -silent
            units microns
            set head [expr {$l / 2.0 + 0.25}]
            set centre [expr {$resistor_top - $head}]
            put_cell $cell ${name}$bit [expr {$side * $u}] $centre
            for {set k 0} {$k < 7} {incr k} {
                set x [expr {$side * ($u - 3.43 + 0.98 * $k)}]
                set end [expr {$k % 2 ? $resistor_top : $centre - $head}]
                rect m1 [expr {$x - $side * 0.23}] [expr {$end - 0.145}] [expr {$x + $side * 1.21}] [expr {$end + 0.145}]
            }
            foreach du {-3.43 3.43} net [list $inner $outer] {
                set x [expr {$side * ($u + $du)}]
                stack $x $resistor_top 1 3
                if {$net eq "pin"} {
                    lappend pin_x b$bit $x
                    set pin_y $resistor_top
                } else {
                    rise $x $resistor_top [track $net]
                }
            }
        }

        # CAPACITORS
        # Top plates on TopMetal1 up to a Metal5 pad over their tracks. The bottom plates join on
        # Metal5 and reach the vss track at the input capacitor's inner side.
        put_cell $input input$bit [expr {$side * $input_u}] $input_y
        put_cell $hold hold$bit [expr {$side * $hold_u}] $hold_y
        foreach u [list $input_u $hold_riser_u] net {bit_local gate_local} from [list [expr {$input_y + 4.0}] [expr {$hold_y + 13.0}]] {
            set x [expr {$side * $u}]
            set y [track $net]
            rect m6 [expr {$x - 1.0}] [expr {$y + 1.0}] [expr {$x + 1.0}] $from
            rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            stack_via $x $y 4
        }
        set x [expr {$side * 3.0}]
        rect m5 [expr {$x - 0.5}] [expr {[track vss] + 0.25}] [expr {$x + 0.5}] [expr {$hold_y + 14.0}]
        stack_via $x [track vss] 4
    }

    # FULL TRACKS
    foreach name $full reach {14.35 15.85 24.2 10.0 10.75} {
        set y [track $name]
        rect m4 [expr {-$reach}] [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
    }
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
expected = {"cap_cmim": 11, "rppd": 12, "sg13_lv_nmos": 9, "sg13_lv_pmos": 4}
if dict(devices) != expected:
    sys.exit(f"the top cell holds {dict(devices)}, not {expected}")
labels = {shape.text.string for layer in layout.layer_indexes()
          for shape in top.shapes(layer).each() if shape.is_text()}
missing = {"tp", "tn", "ct", "b0", "b1", "vdd", "vss", "gate0", "gate1", "bit0", "bit1",
           "plate_bias0", "plate_bias1"} | {f"cell{n}_{side}" for n in range(3) for side in "pn"}
missing -= labels
if missing:
    sys.exit(f"no label for {sorted(missing)}")
layout.write(sys.argv[1])
}

if {[catch body message]} {
    puts stderr "vco_bank.tcl: $message"
    exit 1
}
quit -noprompt
