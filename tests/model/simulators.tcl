lassign $argv runs scratch corners ;# the model bench's folder of corner folders
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set limit 1e-7 ;# %, the two simulators place the same edges
file mkdir $scratch

set build [file join $scratch verilator_model_compare]
if {[catch {exec verilator --binary --timing -j 1 --top-module model_compare -Mdir $build -o model_compare \
        [file join $root model vco_model.sv] [file join $root benches model_compare.sv] 2>@1} message]} {
    puts "FAILED: Verilator build: [lindex [split [string trim $message] \n] end]"
    exit 1
}
set program [file join $build model_compare]

set failed 0
foreach corner $corners {
    set folder [file join $runs $corner]
    set parameters [file join $folder vco_model.params]
    set points [file join $folder points.txt]
    set table [file join $folder model_points.txt]
    if {![file exists $parameters] || ![file exists $points] || ![file exists $table]} {
        puts "$corner: FAILED: no model bench result"
        incr failed
        continue
    }
    if {[catch {exec $program +parameters=$parameters +points=$points 2>@1} log]} {
        puts "$corner: FAILED: model in Verilator: [lindex [split [string trim $log] \n] end]"
        incr failed
        continue
    }

    # The table holds the points at the corner supply, in the order of the points file
    set handle [open $table]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set worst 0.0
    set count 0
    foreach line [split $log \n] {
        if {![regexp {^point (\d+) code \d vtune \S+ frequency_hz (\S+)} $line -> index hz]} {
            continue
        }
        if {$index >= [llength $rows]} {
            continue
        }
        set icarus_hz [lindex [lindex $rows $index] 3]
        set worst [expr {max($worst, 100.0 * abs($hz - $icarus_hz) / $icarus_hz)}]
        incr count
    }
    if {$count != [llength $rows]} {
        puts "$corner: FAILED: $count Verilator points against [llength $rows] in model_points.txt"
        incr failed
        continue
    }
    set verdict [expr {$worst <= $limit ? "ok" : "FAILED"}]
    if {$worst > $limit} {
        incr failed
    }
    puts [format "%s: %s simulator_difference_pct = %.3g over %d points" $corner $verdict $worst $count]
}
exit [expr {$failed > 0}]
