source [file join [file dirname [info script]] settling.tcl]

# RECORD
set stop 60e-9 ;# transient stop time of the pushing testbench
set window [list [expr {$stop - 8e-9}] $stop]
set step 0.1 ;# supply difference between the two runs, V

# MEASUREMENT
run_post {
    set folder [bench_folder]
    set settles {}
    set drifts {}
    foreach end {lo hi} {
        set path [file join $folder push_$end.txt]
        set run [settled_frequency $path $window]
        set hertz($end) [dict get $run frequency]
        set swing($end) [about $path {pp [dict get $run time] [dict get $run tank] {*}$window}]
        lappend settles [dict get $run settle]
        lappend drifts [dict get $run drift]
    }
    figure mhz_per_v [expr {abs($hertz(hi) - $hertz(lo)) * 1e-6 / $step}]
    figure f_lo_ghz [expr {$hertz(lo) * 1e-9}]
    figure f_hi_ghz [expr {$hertz(hi) * 1e-9}]
    figure swing_lo_mvpp [expr {$swing(lo) * 1e3}]
    figure swing_hi_mvpp [expr {$swing(hi) * 1e3}]
    figure settle_mv [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]
    figure drift_mhz [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]
}
