source [file join [file dirname [info script]] .. .. meas wave.tcl]

# RECORD
set corner slow_cold
set samples 30
set stop 300e-9 ;# transient stop time of the startup testbench
set step 0.05e-9

proc figures_of {folder} {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name {t90_ns final_mvpp} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no figure $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc envelope_of {folder} {
    global stop
    set path [file join $folder startup.txt]
    set wave [read_wave $path {v(xvco.tp) v(xvco.tn)}]
    about $path {
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        set cycles [envelope [dict get $wave time] $tank 0 $stop]
        if {[llength $cycles] < 2} {
            error "fewer than two whole cycles"
        }
        set cycles
    }
}

# RUNS
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh startup_table.tcl SPEC_STARTUP_FOLDER"
    exit 1
}
set folder [lindex $argv 0]
set expected [list $corner]
for {set sample 1} {$sample <= $samples} {incr sample} {
    lappend expected ${corner}_sample_$sample
}
set found [lmap path [glob -nocomplain -type d -directory $folder *] {file tail $path}]
if {[lsort $found] ne [lsort $expected]} {
    puts stderr "startup_table: $folder holds [llength $found] run folders, expected $corner and $samples samples"
    exit 1
}

if {[catch {
    foreach run $expected {
        set cycles [envelope_of [file join $folder $run]]
        dict set times $run [lmap cycle $cycles {lindex $cycle 0}]
        dict set swings $run [lmap cycle $cycles {lindex $cycle 1}]
        dict set results $run [figures_of [file join $folder $run]]
    }
} message]} {
    puts stderr "startup_table: $message"
    exit 1
}

# COMMON GRID
# The grid stays inside every run's envelope, because value_at holds the end values beyond it.
set first [tcl::mathfunc::max {*}[lmap run $expected {lindex [dict get $times $run] 0}]]
set last [tcl::mathfunc::min {*}[lmap run $expected {lindex [dict get $times $run] end}]]
set start [expr {int(ceil($first / $step))}]
set end [expr {int(floor($last / $step))}]

puts "# Written by doc/plots/startup_table.tcl from the startup runs in $folder"
puts "# time_ns nominal_vpp least_vpp largest_vpp"
for {set index $start} {$index <= $end} {incr index} {
    set t [expr {$index * $step}]
    set values [lmap run [lrange $expected 1 end] {
        value_at [dict get $times $run] [dict get $swings $run] $t
    }]
    set nominal [value_at [dict get $times $corner] [dict get $swings $corner] $t]
    puts [format "%.4f %.5f %.5f %.5f" [expr {$t * 1e9}] $nominal \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# 90% POINTS
puts "\n\n# nominal: t90_ns level_vpp"
set nominal [dict get $results $corner]
puts [format "%.4f %.5f" [dict get $nominal t90_ns] [expr {0.9e-3 * [dict get $nominal final_mvpp]}]]
puts "\n\n# samples: t90_ns level_vpp sample"
foreach run [lrange $expected 1 end] {
    set result [dict get $results $run]
    dict set t90s $run [dict get $result t90_ns]
    puts [format "%.4f %.5f %s" [dict get $result t90_ns] [expr {0.9e-3 * [dict get $result final_mvpp]}] \
        [string range $run [string length ${corner}_sample_] end]]
}

lassign [least $t90s] low_run low
lassign [largest $t90s] high_run high
puts stderr [format "startup_table: nominal t90 %.4g ns, samples %.4g ns (%s) to %.4g ns (%s)" \
    [dict get $nominal t90_ns] $low $low_run $high $high_run]
