# Tuning curves of the model at each corner from that corner's model bench run, and the
# transistor points beside them. Writes CORNER_model.dat and CORNER_points.dat into the output
# folder, and a line a corner into record.txt.
lassign $argv runs output corners
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir $output
set record [open [file join $output record.txt] w]
set failed 0

proc read_figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

foreach corner $corners {
    set folder [file join $runs $corner]
    set parameters [file join $folder vco_model.params]
    set points [file join $folder model_points.txt]
    if {![file exists $parameters] || ![file exists $points]} {
        puts $record "$corner: no model bench result, see its command.log"
        incr failed
        continue
    }

    set handle [open [file join $folder command.log]]
    set figures [read_figures [read $handle]]
    close $handle

    # MODEL ON A FINE GRID
    # The comparison top takes the corner supply from the bench's own points file
    set handle [open [file join $folder points.txt]]
    set supply [lindex [split [string trim [read $handle]] \n] 0 2]
    close $handle
    set grid [file join $output ${corner}_grid.txt]
    set handle [open $grid w]
    foreach code {0 1 2 3} {
        for {set step 4} {$step <= 40} {incr step} {
            puts $handle [format "%d %.3f %s" $code [expr {$step * 0.025}] $supply]
        }
    }
    close $handle

    set program [file join $output ${corner}_compare.vvp]
    if {[catch {
        exec iverilog -g2012 -o $program [file join $root model vco_model.sv] [file join $root benches model_compare.sv] 2>@1
        set log [exec vvp -n $program +parameters=$parameters +points=$grid 2>@1]
    } message]} {
        puts $record "$corner: model failed on the grid: $message"
        incr failed
        continue
    }
    set handle [open [file join $output ${corner}_model.dat] w]
    set previous 0
    foreach line [split $log \n] {
        if {[regexp {^point \d+ code (\d) vtune (\S+) frequency_hz (\S+)} $line -> code tuning hz]} {
            if {$code != $previous} {
                puts $handle "\n"
                set previous $code
            }
            puts $handle [format "%d %.4f %.6f" $code $tuning [expr {$hz * 1e-9}]]
        }
    }
    close $handle

    # TRANSISTOR POINTS
    set handle [open $points]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set handle [open [file join $output ${corner}_points.dat] w]
    foreach line $lines {
        lassign $line code tuning vco_hz model_hz
        puts $handle [format "%d %.3f %.6f %.6f %.4f" $code $tuning [expr {$vco_hz * 1e-9}] [expr {$model_hz * 1e-9}] \
            [expr {100 * ($model_hz - $vco_hz) / $vco_hz}]]
    }
    close $handle

    set line "$corner:"
    foreach name {freq_error_pct current_error_pct amplitude_error_pct startup_error_pct settle_mv} {
        if {[dict exists $figures $name]} {
            append line " $name=[dict get $figures $name]"
        } else {
            append line " $name missing"
        }
    }
    puts $record $line
}
close $record
exit [expr {$failed > 0}]
