source [file join [file dirname [info script]] wave.tcl]

# RECORD
set stop 12e-9 ;# transient stop time of the pushing testbench
set window [list [expr {$stop - 4e-9}] $stop]
set step 0.1 ;# supply difference between the two runs, V

# MEASUREMENT
run_post {
    set folder [bench_folder]
    foreach end {lo hi} {
        set path [file join $folder push_$end.txt]
        set wave [read_wave $path {v(xvco.tp) v(xvco.tn)} $window]
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        set hertz($end) [about $path {frequency [dict get $wave time] $tank {*}$window}]
    }
    figure mhz_per_v [expr {abs($hertz(hi) - $hertz(lo)) * 1e-6 / $step}]
    figure f_lo_ghz [expr {$hertz(lo) * 1e-9}]
    figure f_hi_ghz [expr {$hertz(hi) * 1e-9}]
}
