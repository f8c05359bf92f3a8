source [file join [file dirname [info script]] wave.tcl]

# RECORD
set stop 40e-9 ;# transient stop time of the steady testbench
set window [list [expr {$stop - 5e-9}] $stop]
set settings {c0_lo c3_hi}

proc measure {path} {
    global window
    set wave [read_wave $path {v(xvco.tp) v(xvco.tn) i(vdd)} $window]
    about $path {
        set time [dict get $wave time]
        set plus [dict get $wave v(xvco.tp)]
        set minus [dict get $wave v(xvco.tn)]
        set tank [difference $plus $minus]
        set swing [pp $time $tank {*}$window]
        set current [expr {-[average_over_cycles $time [dict get $wave i(vdd)] $tank {*}$window]}]
        if {$current <= 0} {
            error [format "i(vdd) averages %.4g mA into the supply, a supply that sinks current is a wiring fault" \
                [expr {-$current * 1e3}]]
        }
        set pp_plus [pp $time $plus {*}$window $tank]
        set pp_minus [pp $time $minus {*}$window $tank]
        set imbalance [expr {100 * abs($pp_plus - $pp_minus) / (0.5 * ($pp_plus + $pp_minus))}]
    }
    dict create swing $swing current $current imbalance $imbalance
}

# MEASUREMENT
run_post {
    set folder [bench_folder]
    foreach setting $settings {
        set result [measure [file join $folder steady_$setting.txt]]
        dict set swings $setting [expr {[dict get $result swing] * 1e3}]
        dict set currents $setting [expr {[dict get $result current] * 1e3}]
        dict set imbalances $setting [dict get $result imbalance]
    }

    figure swing_mvpp [lindex [least $swings] 1]
    figure core_ma [lindex [largest $currents] 1]
    figure imbalance_pct [lindex [largest $imbalances] 1]
    foreach setting $settings {
        figure swing_${setting}_mvpp [dict get $swings $setting]
        figure core_${setting}_ma [dict get $currents $setting]
        figure imbalance_${setting}_pct [dict get $imbalances $setting]
    }
}
