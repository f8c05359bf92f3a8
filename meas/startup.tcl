source [file join [file dirname [info script]] wave.tcl]

# RECORD
set stop 300e-9
set final_window {250e-9 300e-9}
set floor 0.6 ;# least differential swing that counts as started, Vpp

# SUPPLY EDGE
# The start of the supply's rise: the last sample at or under 1% of the final supply before it
# first passes half of it. The tank is seeded at the same instant.
proc supply_edge {time supply} {
    set final [lindex $supply end]
    if {$final <= 0} {
        error "supply ends at $final V, no supply edge"
    }
    set start -1
    set index 0
    foreach t $time v $supply {
        if {$v <= 0.01 * $final} {
            set start $index
        } elseif {$v > 0.5 * $final} {
            break
        }
        incr index
    }
    if {$start < 0} {
        error "supply is above 1% of its final [format %.4g $final] V from the first sample, no supply edge"
    }
    lindex $time $start
}

# MEASUREMENT
run_post {
    set path [file join [bench_folder] startup.txt]
    set wave [read_wave $path {v(xvco.tp) v(xvco.tn) v(vdd_source)} $final_window]
    set result [about $path {
        set time [dict get $wave time]
        set edge [supply_edge $time [dict get $wave v(vdd_source)]]
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        startup $time $tank $edge $stop {*}$final_window $floor
    }]
    figure t90_ns [expr {[dict get $result t90] * 1e9}]
    figure final_mvpp [expr {[dict get $result final] * 1e3}]
    figure move_pct [expr {[dict get $result move] * 100}]
}
