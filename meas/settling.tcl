source [file join [file dirname [info script]] wave.tcl]

# AC-COUPLED NODES ON THE TANK
# Node column, then the column of its bias node, or 0 where the bias resistor goes to ground.
# The frequency decks and the steady deck save and write these nodes in their own lists, so
# change them together.
set bias_pairs {
    v(xvco.xcore.gate_n1)      v(xvco.xcore.bias_n)
    v(xvco.xcore.gate_n2)      v(xvco.xcore.bias_n)
    v(xvco.xcore.gate_p1)      v(xvco.xcore.bias_p)
    v(xvco.xcore.gate_p2)      v(xvco.xcore.bias_p)
    v(xvco.xvaractor.gate_p)   0
    v(xvco.xvaractor.gate_n)   0
    v(xvco.xbank.cell0_p)      v(xvco.xbank.plate_bias0)
    v(xvco.xbank.cell0_n)      v(xvco.xbank.plate_bias0)
    v(xvco.xbank.cell1_p)      v(xvco.xbank.plate_bias1)
    v(xvco.xbank.cell1_n)      v(xvco.xbank.plate_bias1)
    v(xvco.xbank.cell2_p)      v(xvco.xbank.plate_bias1)
    v(xvco.xbank.cell2_n)      v(xvco.xbank.plate_bias1)
    v(xvco.xbuffer.gate_p)     v(xvco.ct)
    v(xvco.xbuffer.gate_n)     v(xvco.ct)
}

# LIMITS
set settle_limit 2e-3 ;# whole-period average across any bias resistor, V
set drift_limit 0.5e6 ;# frequency change between the halves of the window, Hz

proc bias_columns {pairs} {
    set columns {}
    foreach {gate bias} $pairs {
        foreach name [list $gate $bias] {
            if {$name ne "0" && $name ni $columns} {
                lappend columns $name
            }
        }
    }
    return $columns
}

# TANK FREQUENCY OF A SETTLED RUN

# The resistor averages run between the same rising crossings of the tank as the frequency.
# Each resistor carries the full gate swing, so any part period would read as an offset.
proc settled_frequency {path window {columns {}}} {
    global bias_pairs settle_limit drift_limit
    set wanted [concat {v(xvco.tp) v(xvco.tn)} [bias_columns $bias_pairs]]
    foreach name $columns {
        if {$name ni $wanted} {
            lappend wanted $name
        }
    }
    set wave [read_wave $path $wanted $window]
    about $path {
        lassign $window t0 t1
        set time [dict get $wave time]
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        set hertz [frequency $time $tank $t0 $t1]

        set settle 0.0
        foreach {gate bias} $bias_pairs {
            if {$bias eq "0"} {
                set across [dict get $wave $gate]
            } else {
                set across [difference [dict get $wave $gate] [dict get $wave $bias]]
            }
            set average [average_over_cycles $time $across $tank $t0 $t1]
            if {abs($average) > $settle_limit} {
                error [format "%s - %s averages %.3g mV over whole periods, more than %.3g mV, bias not settled" \
                    $gate $bias [expr {$average * 1e3}] [expr {$settle_limit * 1e3}]]
            }
            set settle [expr {max($settle, abs($average))}]
        }

        set middle [expr {0.5 * ($t0 + $t1)}]
        set first [frequency $time $tank $t0 $middle]
        set second [frequency $time $tank $middle $t1]
        set drift [expr {abs($second - $first)}]
        if {$drift > $drift_limit} {
            error [format "frequency moves by %.3g MHz between the halves of the window\
                (%.6g GHz from %s to %s ns, %.6g GHz from %s to %s ns), more than %.3g MHz, not settled" \
                [expr {$drift * 1e-6}] [expr {$first * 1e-9}] [nanoseconds $t0] [nanoseconds $middle] \
                [expr {$second * 1e-9}] [nanoseconds $middle] [nanoseconds $t1] [expr {$drift_limit * 1e-6}]]
        }
    }
    dict create wave $wave time $time tank $tank frequency $hertz settle $settle drift $drift
}
