source [file join [file dirname [info script]] settling.tcl]

# RECORD
set stop 50e-9 ;# transient stop time of the steady testbench
set window [list [expr {$stop - 5e-9}] $stop]
set settings {c0_lo c3_hi}

proc measure {path} {
    global window
    set run [settled_frequency $path $window {i(vdd)}]
    set wave [dict get $run wave]
    about $path {
        set time [dict get $run time]
        set tank [dict get $run tank]
        set plus [dict get $wave v(xvco.tp)]
        set minus [dict get $wave v(xvco.tn)]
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
    dict create swing $swing current $current imbalance $imbalance \
        settle [dict get $run settle] drift [dict get $run drift]
}

# MEASUREMENT
run_post {
    set folder [bench_folder]
    set settles {}
    set drifts {}
    foreach setting $settings {
        set result [measure [file join $folder steady_$setting.txt]]
        dict set swings $setting [expr {[dict get $result swing] * 1e3}]
        dict set currents $setting [expr {[dict get $result current] * 1e3}]
        dict set imbalances $setting [dict get $result imbalance]
        lappend settles [dict get $result settle]
        lappend drifts [dict get $result drift]
    }

    figure swing_mvpp [lindex [least $swings] 1]
    figure core_ma [lindex [largest $currents] 1]
    figure imbalance_pct [lindex [largest $imbalances] 1]
    figure settle_mv [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]
    figure drift_mhz [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]
    foreach setting $settings {
        figure swing_${setting}_mvpp [dict get $swings $setting]
        figure core_${setting}_ma [dict get $currents $setting]
        figure imbalance_${setting}_pct [dict get $imbalances $setting]
    }
}
