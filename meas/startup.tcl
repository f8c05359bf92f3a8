source [file join [file dirname [info script]] wave.tcl]

# RECORD
set edge 0 ;# supply edge of the startup testbench, with the tank seeded at the same instant
set stop 300e-9
set final_window {250e-9 300e-9}
set floor 0.6 ;# least differential swing that counts as started, Vpp

# MEASUREMENT
run_post {
    set path [file join [bench_folder] startup.txt]
    set wave [read_wave $path {v(xvco.tp) v(xvco.tn)} $final_window]
    set result [about $path {
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        startup [dict get $wave time] $tank $edge $stop {*}$final_window $floor
    }]
    figure t90_ns [expr {[dict get $result t90] * 1e9}]
    figure final_mvpp [expr {[dict get $result final] * 1e3}]
    figure move_pct [expr {[dict get $result move] * 100}]
}
