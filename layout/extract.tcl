# Flat extraction of the cell in memory, with the fingers of each device merged, written as
# the project's own netlist. It must run before the GDS is written, while Magic still knows the
# rppd devices, and works in its own folder to keep the .ext files out of the tree.
# Capacitors under 0.1 fF are left out: in the bank they are two thirds of the count and 4% of
# the capacitance, and they doubled the run time of every whole-VCO bench.
proc write_merged_netlist {cell ports work target {series_resistors 0}} {
    set here [pwd]
    file delete -force $work
    file mkdir $work [file dirname $target]
    cd $work
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    ext2spice lvs
    ext2spice merge aggressive
    ext2spice cthresh 0.1
    ext2spice -o flat.spice
    load $cell
    cd $here

    set handle [open $work/flat.spice]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set devices {}
    set capacitors {}
    foreach line [split $text \n] {
        switch -glob -- $line {
            X* {lappend devices [regexp -all -inline {\S+} $line]}
            C* {lappend capacitors [regexp -all -inline {\S+} $line]}
        }
    }
    if {[llength $devices] == 0} {
        error "no device in Magic's extraction of $cell"
    }
    if {$series_resistors} {
        lassign [merge_series_rppd $devices $capacitors $ports] devices capacitors
    }
    set devices [lmap words $devices {fingers_from_multiplier $words}]

    # Nets that reach only capacitors, such as resistor bodies, get 1e15 ohm to vss so that
    # ngspice finds an operating point without its transient fallback.
    set terminals $ports
    foreach words $devices {
        lappend terminals {*}[lrange $words 1 [device_nets $words]]
    }
    set lines [list "* $cell, flat extraction with merged fingers by layout/$cell.tcl" ".subckt $cell $ports"]
    lappend lines {*}[lmap words $devices {join $words}] {*}[lmap words $capacitors {join $words}]
    set count 0
    foreach words $capacitors {
        foreach net [lrange $words 1 2] {
            if {$net ni $terminals} {
                lappend lines "Rfloat[incr count] $net vss 1e15"
                lappend terminals $net
            }
        }
    }
    lappend lines ".ends $cell"
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
}

# SPICE number with its scale suffix, as Magic writes it
proc spice_value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    expr {$number * $scale}
}

# Magic writes merged fingers as M copies of one finger. Copies made with M share one mismatch
# draw, so the merged device is written as its total width and finger count, with the junction
# areas and perimeters summed over the fingers, as the schematic gives them.
proc fingers_from_multiplier {words} {
    set index [lsearch -regexp $words {^[mM]=}]
    if {$index < 0} {
        return $words
    }
    set copies [spice_value [string range [lindex $words $index] 2 end]]
    if {$copies != round($copies) || $copies < 1} {
        error "[lindex $words 0] has a multiplier $copies that is not a whole count"
    }
    set copies [expr {int(round($copies))}]
    if {![string match sg13_* [lindex $words [device_nets $words]+1]]} {
        error "[lindex $words 0] is not a MOS device and has a multiplier of $copies"
    }
    set fingers $copies
    set result {}
    foreach word [lreplace $words $index $index] {
        if {[regexp {^(w|as|ad|ps|pd|ng)=(\S+)$} $word -> key value]} {
            set value [spice_value $value]
            switch $key {
                w - ps - pd {set word [format %s=%.6gu $key [expr {$value * $copies * 1e6}]]}
                as - ad {set word [format %s=%.6gp $key [expr {$value * $copies * 1e12}]]}
                ng {
                    set fingers [expr {int(round($value)) * $copies}]
                    continue
                }
            }
        }
        lappend result $word
    }
    lappend result ng=$fingers
}

# Number of nets on a device line: the words before the model name
proc device_nets {words} {
    set index [lsearch -regexp $words {^(sg13_|cap_|rppd|rhigh|rsil)}]
    if {$index < 2} {
        error "no kit model on the line [join $words]"
    }
    expr {$index - 1}
}

# Resistors drawn as straight segments in series become one resistor of their summed length,
# as LVS merges them. The capacitance of a joining net moves to one end of the merged resistor.
proc merge_series_rppd {devices capacitors ports} {
    while 1 {
        set uses [dict create]
        foreach words $devices {
            foreach net [lrange $words 1 [device_nets $words]] {
                dict lappend uses $net [lindex $words 0]
            }
        }
        set joint {}
        dict for {net names} $uses {
            if {[llength $names] != 2 || $net in $ports} {
                continue
            }
            set pair [lmap name $names {lsearch -inline -index 0 $devices $name}]
            if {[lindex $pair 0 4] eq "rppd" && [lindex $pair 1 4] eq "rppd" && $net ni [lindex $pair 0 3]} {
                set joint $net
                break
            }
        }
        if {$joint eq {}} {
            return [list $devices $capacitors]
        }
        lassign $pair first second
        set ends {}
        foreach words [list $first $second] {
            lappend ends [lindex [lsearch -inline -not -exact [lrange $words 1 2] $joint] 0]
        }
        set length 0.0
        foreach words [list $first $second] {
            if {![regexp {\ml=([0-9.]+)u\M} $words -> segment] || ![regexp {\mw=([0-9.]+)u\M} $words -> width]} {
                error "rppd [lindex $words 0] has no l or w in um"
            }
            lappend widths $width
            set length [expr {$length + $segment}]
        }
        if {[lindex $widths end] != [lindex $widths end-1]} {
            error "series rppd [lindex $first 0] and [lindex $second 0] differ in width"
        }
        set merged [list [lindex $first 0] {*}$ends [lindex $first 3] rppd [format l=%.4gu $length] w=${width}u]
        set devices [lsearch -all -inline -not -index 0 $devices [lindex $second 0]]
        set devices [lreplace $devices [lsearch -index 0 $devices [lindex $first 0]] [lsearch -index 0 $devices [lindex $first 0]] $merged]
        set moved {}
        foreach words $capacitors {
            set words [lmap word $words {expr {$word eq $joint ? [lindex $ends 0] : $word}}]
            if {[lindex $words 1] ne [lindex $words 2]} {
                lappend moved $words
            }
        }
        set capacitors $moved
        unset widths
    }
}
