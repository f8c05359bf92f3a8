# SIMULATION

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc simulate {folder name body} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    if {[catch {exec ngspice -b $deck > [file join $folder $name.log] 2>@1} message]} {
        fail "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    return $log
}

proc value {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        fail "no number for $name in the ngspice log"
    }
    return $number
}

# PAIR CONDUCTANCE

# Control lines for the negative conductance that the cross-coupled pairs present across tp and
# tn, from each device's own gm and its AC gate and source voltages. The devices are found by
# their nets in the netlist that is simulated, schematic or extracted, because extraction renames
# them. The first list goes after op and keeps each gm in a variable; the second, after ac, sets
# the vector g_pairs.
proc pair_conductance {netlist} {
    set handle [open $netlist]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    if {![regexp {(?wi)^\.subckt\s+vco_core\s.*?^\.ends} $text block]} {
        error "no vco_core subcircuit in $netlist"
    }

    set terms {}
    set lines {}
    set count 0
    foreach line [split $block \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match x* [lindex $words 0]] || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source body model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos} || $gate ni {gate_n1 gate_n2 gate_p1 gate_p2}} {
            continue
        }
        # Extraction may write either diffusion first
        if {$source in {tp tn}} {
            lassign [list $source $drain] drain source
        }
        if {$drain ni {tp tn}} {
            error "pair device $name has no diffusion on tp or tn"
        }
        set sign [expr {$drain eq "tp" ? "+" : "-"}]
        incr count
        lappend lines "let gm_$count = @n.xvco.xcore.$name.n$model\[gm\]" "set gm_value_$count = \$&gm_$count"
        lappend terms "$sign \$gm_value_$count*(v(xvco.xcore.$gate) - v(xvco.xcore.$source))"
    }
    if {$count < 4} {
        error "$count pair devices found in vco_core, at least 4 are needed"
    }

    # Current out of tp less current out of tn, over twice the tank voltage, taken negative
    set sum [regsub {^\+ } [join $terms " "] ""]
    set ac "let g_pairs = -real(($sum) / (2*(v(xvco.tp) - v(xvco.tn))))"
    list [join $lines \n] $ac
}
