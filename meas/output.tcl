source [file join [file dirname [info script]] settling.tcl]

# RECORD
set stop 60e-9 ;# transient stop time of the output testbench
set window [list [expr {$stop - 8e-9}] $stop]
set columns {v(outp) v(outn) i(vddo)}

proc measure {path} {
    global window columns
    set run [settled_frequency $path $window $columns]
    set wave [dict get $run wave]
    about $path {
        set time [dict get $run time]
        set tank [dict get $run tank]
        set divider [difference [dict get $wave v(outp)] [dict get $wave v(outn)]]

        # The tank sets the whole cycles, so a dead buffer reads as zero swing, not as a fault.
        set swing [pp $time $divider {*}$window $tank]
        set current [expr {-[average_over_cycles $time [dict get $wave i(vddo)] $tank {*}$window]}]
        if {$current <= 0} {
            error [format "i(vddo) averages %.4g mA into the supply, a supply that sinks current is a wiring fault" \
                [expr {-$current * 1e3}]]
        }
    }
    dict create frequency [dict get $run frequency] swing $swing current $current \
        settle [dict get $run settle] drift [dict get $run drift]
}

# MEASUREMENT
run_post {
    set folder [bench_folder]
    set swings {}
    set currents {}
    set settles {}
    set drifts {}
    foreach setting {mid low high} {
        set result [measure [file join $folder out_$setting.txt]]
        figure f_${setting}_ghz [expr {[dict get $result frequency] * 1e-9}]
        dict set swings $setting [expr {[dict get $result swing] * 1e3}]
        dict set currents $setting [expr {[dict get $result current] * 1e3}]
        lappend settles [dict get $result settle]
        lappend drifts [dict get $result drift]
    }

    figure div_swing_mvpp [lindex [least $swings] 1]
    figure buffer_ma [lindex [largest $currents] 1]
    figure settle_mv [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]
    figure drift_mhz [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]
    foreach setting {mid low high} {
        figure div_swing_${setting}_mvpp [dict get $swings $setting]
        figure buffer_${setting}_ma [dict get $currents $setting]
    }
}
