source [file join [file dirname [info script]] settling.tcl]

# RECORD
set stop 60e-9 ;# transient stop time of each band testbench
set window [list [expr {$stop - 8e-9}] $stop]
set codes {0 1 2 3}

# MEASUREMENT
run_post {
    set folder [bench_folder]
    set all {}
    set settles {}
    set drifts {}
    foreach code $codes {
        foreach end {lo hi} {
            set run [settled_frequency [file join $folder band_c${code}_$end.txt] $window]
            set ghz [expr {[dict get $run frequency] * 1e-9}]
            set band($code,$end) $ghz
            dict set all c${code}_$end $ghz
            lappend settles [dict get $run settle]
            lappend drifts [dict get $run drift]
        }
    }

    # CHECKS
    foreach code $codes {
        if {$band($code,hi) <= $band($code,lo)} {
            error [format "band c%d does not rise with VTUNE: %.5g GHz at 0.1 V, %.5g GHz at 1.0 V" \
                $code $band($code,lo) $band($code,hi)]
        }
    }
    foreach code [lrange $codes 0 end-1] {
        set next [expr {$code + 1}]
        if {$band($next,lo) <= $band($code,lo)} {
            error [format "band bottoms not in rising order with the code: c%d at %.5g GHz, c%d at %.5g GHz" \
                $code $band($code,lo) $next $band($next,lo)]
        }
    }

    # OVERLAP
    set overlaps {}
    foreach code [lrange $codes 0 end-1] {
        set next [expr {$code + 1}]
        set narrower [expr {min($band($code,hi) - $band($code,lo), $band($next,hi) - $band($next,lo))}]
        dict set overlaps c${code}_c$next [expr {100 * ($band($code,hi) - $band($next,lo)) / $narrower}]
    }

    figure f_min_ghz [lindex [least $all] 1]
    figure f_max_ghz [lindex [largest $all] 1]
    figure overlap_min_pct [lindex [least $overlaps] 1]
    figure settle_mv [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]
    figure drift_mhz [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]
    dict for {name ghz} $all {
        figure f_${name}_ghz $ghz
    }
    dict for {pair percent} $overlaps {
        figure overlap_${pair}_pct $percent
    }
}
