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
