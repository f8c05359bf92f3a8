source [file join [file dirname [info script]] wave.tcl]

# RECORD
set stop 12e-9 ;# transient stop time of the output testbench
set window [list [expr {$stop - 4e-9}] $stop]
set columns {v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vddo)}

proc measure {path} {
    global window columns
    set wave [read_wave $path $columns $window]
    about $path {
        set time [dict get $wave time]
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        set divider [difference [dict get $wave v(outp)] [dict get $wave v(outn)]]
        set frequency [frequency $time $tank {*}$window]

        # The tank sets the whole cycles, so a dead buffer reads as zero swing, not as a fault.
        set swing [pp $time $divider {*}$window $tank]
        set current [expr {-[average_over_cycles $time [dict get $wave i(vddo)] $tank {*}$window]}]
        if {$current <= 0} {
            error [format "i(vddo) averages %.4g mA into the supply, a supply that sinks current is a wiring fault" \
                [expr {-$current * 1e3}]]
        }
    }
    dict create frequency $frequency swing $swing current $current
}

# MEASUREMENT
run_post {
    set folder [bench_folder]
    set swings {}
    set currents {}
    foreach setting {mid low high} {
        set result [measure [file join $folder out_$setting.txt]]
        figure f_${setting}_ghz [expr {[dict get $result frequency] * 1e-9}]
        dict set swings $setting [expr {[dict get $result swing] * 1e3}]
        dict set currents $setting [expr {[dict get $result current] * 1e3}]
    }

    figure div_swing_mvpp [lindex [least $swings] 1]
    figure buffer_ma [lindex [largest $currents] 1]
    foreach setting {mid low high} {
        figure div_swing_${setting}_mvpp [dict get $swings $setting]
        figure buffer_${setting}_ma [dict get $currents $setting]
    }
}
