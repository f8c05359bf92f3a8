# READING

proc read_wave {path {columns {}} {window {}}} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    # HEADER
    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $names] != [llength [lsort -unique $names]]} {
        error "$path: repeated column name in the header"
    }
    foreach name [concat time $columns] {
        if {$name ni $names} {
            error "$path: no column $name in the header"
        }
    }
    set rows [lrange $lines 2 end]
    if {[llength $rows] == 0} {
        error "$path: header but no rows"
    }

    # ROWS
    set width [llength $names]
    set time_index [lsearch -exact $names time]
    set last_line [lindex $rows end-1]
    set previous {}
    foreach {number line} $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            set message "$path line $number: [llength $fields] fields, the header has $width"
            if {$number == $last_line && [llength $fields] < $width} {
                append message " (truncated)"
            }
            error $message
        }
        set row {}
        foreach field $fields {
            # Accept plain decimal and exponent forms only, because Tcl would also take hex, NaN and Inf.
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number: '$field' is not a number"
            }
            lappend row [scan $field %f]
        }
        set time [lindex $row $time_index]
        if {$previous ne {} && $time <= $previous} {
            error "$path line $number: time $time does not increase on $previous"
        }
        set previous $time
        foreach name $names value $row {
            lappend data($name) $value
        }
    }

    # WINDOW
    set wave {}
    foreach name $names {
        dict set wave $name $data($name)
    }
    if {$window ne {}} {
        lassign $window t0 t1
        set times [dict get $wave time]
        set first [lindex $times 0]
        set last [lindex $times end]
        if {$first > $t0} {
            error [format "%s: record starts at %.4g ns, after the window start at %.4g ns" \
                $path [expr {$first * 1e9}] [expr {$t0 * 1e9}]]
        }
        if {$last < $t1 - 0.01 * ($t1 - $t0)} {
            error [format "%s: record ends at %.4g ns, before the window end at %.4g ns (truncated)" \
                $path [expr {$last * 1e9}] [expr {$t1 * 1e9}]]
        }
    }
    return $wave
}

# SIGNALS

proc difference {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

proc nanoseconds {seconds} {
    format %.4g [expr {$seconds * 1e9}]
}

proc value_at {times values t} {
    set i [lsearch -bisect -real $times $t]
    if {$i < 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $i]
    set tb [lindex $times $i+1]
    set xa [lindex $values $i]
    set xb [lindex $values $i+1]
    expr {$xa + ($xb - $xa) * ($t - $ta) / ($tb - $ta)}
}

# CROSSINGS

# Flat list of crossing time and the index of the first sample after it.
proc edges {times values t0 t1 {sense rising}} {
    if {$sense ni {rising falling}} {
        error "edge must be rising or falling, not '$sense'"
    }
    set count [llength $times]
    set i [expr {max(1, [lsearch -bisect -real $times $t0])}]
    set result {}
    for {} {$i < $count} {incr i} {
        set ta [lindex $times $i-1]
        if {$ta > $t1} {
            break
        }
        set xa [lindex $values $i-1]
        set xb [lindex $values $i]
        if {$sense eq "rising"} {
            set hit [expr {$xa < 0 && $xb >= 0}]
        } else {
            set hit [expr {$xa > 0 && $xb <= 0}]
        }
        if {!$hit} {
            continue
        }
        set tb [lindex $times $i]
        set crossing [expr {$ta + ($tb - $ta) * $xa / ($xa - $xb)}]
        if {$crossing >= $t0 && $crossing <= $t1} {
            lappend result $crossing $i
        }
    }
    return $result
}

proc crossings {times values t0 t1 {sense rising}} {
    lmap {time index} [edges $times $values $t0 $t1 $sense] {set time}
}

proc frequency {times values t0 t1} {
    set rising [crossings $times $values $t0 $t1 rising]
    set count [llength $rising]
    if {$count < 4} {
        error "$count rising crossings between [nanoseconds $t0] and [nanoseconds $t1] ns, at least 4 are needed"
    }
    expr {($count - 1) / ([lindex $rising end] - [lindex $rising 0])}
}

# PEAK TO PEAK

# Fit a sine of the known period through the extreme sample and its two neighbours.
# The simulator can step coarsely against a 200 ps period, and a bare sample then reads low.
proc refine {times values index omega sense} {
    set x [lindex $values $index]
    if {$index <= 0 || $index >= [llength $times] - 1} {
        return $x
    }
    set t [lindex $times $index]
    set before [expr {[lindex $times $index-1] - $t}]
    set after [expr {[lindex $times $index+1] - $t}]
    set p1 [expr {cos($omega * $before) - 1}]
    set q1 [expr {sin($omega * $before)}]
    set p2 [expr {cos($omega * $after) - 1}]
    set q2 [expr {sin($omega * $after)}]
    set d1 [expr {$sense * ([lindex $values $index-1] - $x)}]
    set d2 [expr {$sense * ([lindex $values $index+1] - $x)}]
    set determinant [expr {$p1 * $q2 - $p2 * $q1}]
    if {$determinant == 0} {
        return $x
    }
    set a [expr {($d1 * $q2 - $d2 * $q1) / $determinant}]
    set b [expr {($p1 * $d2 - $p2 * $d1) / $determinant}]
    if {$a <= 0} {
        return $x
    }
    set shift [expr {atan2($b, $a) / $omega}]
    if {$shift < $before || $shift > $after} {
        return $x
    }
    expr {$x + $sense * (hypot($a, $b) - $a)}
}

# Refined maximum minus minimum over the samples first to last.
proc swing {times values first last omega} {
    set high $first
    set low $first
    for {set i $first} {$i <= $last} {incr i} {
        set x [lindex $values $i]
        if {$x > [lindex $values $high]} {
            set high $i
        }
        if {$x < [lindex $values $low]} {
            set low $i
        }
    }
    expr {[refine $times $values $high $omega 1] - [refine $times $values $low $omega -1]}
}

proc whole_cycles {times reference t0 t1} {
    set rising [edges $times $reference $t0 $t1 rising]
    if {[llength $rising] < 4} {
        error "no whole cycle between [nanoseconds $t0] and [nanoseconds $t1] ns"
    }
    return $rising
}

proc pp {times values t0 t1 {reference {}}} {
    if {$reference eq {}} {
        set reference $values
    }
    set rising [whole_cycles $times $reference $t0 $t1]
    lassign [lrange $rising 0 1] start first
    lassign [lrange $rising end-1 end] stop last
    set cycles [expr {[llength $rising] / 2 - 1}]
    set omega [expr {2 * acos(-1) * $cycles / ($stop - $start)}]
    swing $times $values $first [expr {$last - 1}] $omega
}

# ENVELOPE

proc envelope {times values t0 t1} {
    set rising [edges $times $values $t0 $t1 rising]
    set cycles [expr {[llength $rising] / 2 - 1}]
    if {$cycles < 1} {
        return {}
    }
    # One period for the whole record keeps the refinement free of crossing noise.
    set omega [expr {2 * acos(-1) * $cycles / ([lindex $rising end-1] - [lindex $rising 0])}]
    set result {}
    foreach {start first} [lrange $rising 0 end-2] {stop last} [lrange $rising 2 end] {
        lappend result [list [expr {($start + $stop) / 2}] \
            [swing $times $values $first [expr {$last - 1}] $omega]]
    }
    return $result
}

# CURRENT

proc integral {times values ta tb} {
    set i [expr {[lsearch -bisect -real $times $ta] + 1}]
    set count [llength $times]
    set t_previous $ta
    set x_previous [value_at $times $values $ta]
    set sum 0.0
    for {} {$i < $count && [lindex $times $i] < $tb} {incr i} {
        set t [lindex $times $i]
        set x [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($t - $t_previous) * ($x + $x_previous)}]
        set t_previous $t
        set x_previous $x
    }
    expr {$sum + 0.5 * ($tb - $t_previous) * ([value_at $times $values $tb] + $x_previous)}
}

proc average_over_cycles {times current reference t0 t1} {
    set rising [whole_cycles $times $reference $t0 $t1]
    set start [lindex $rising 0]
    set stop [lindex $rising end-1]
    expr {[integral $times $current $start $stop] / ($stop - $start)}
}

# STARTUP

proc startup {times values t_edge t_end window0 window1 floor} {
    set cycles [envelope $times $values $t_edge $t_end]
    set settled {}
    foreach cycle $cycles {
        lassign $cycle middle swing
        if {$middle >= $window0 && $middle <= $window1} {
            lappend settled $swing
        }
    }
    set span "[nanoseconds $window0] and [nanoseconds $window1] ns"
    set floor_mvpp [format %.4g [expr {$floor * 1e3}]]
    if {[llength $settled] == 0} {
        error "final swing is below the $floor_mvpp mVpp floor, no whole cycle between $span"
    }

    set final [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]
    if {$final < $floor} {
        error [format "final swing %.4g mVpp is below the %s mVpp floor" [expr {$final * 1e3}] $floor_mvpp]
    }
    set move [expr {([tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]) / $final}]
    if {$move > 0.01} {
        error [format "envelope moves by %.3g%% of its mean between %s, not settled" [expr {$move * 100}] $span]
    }

    set threshold [expr {0.9 * $final}]
    set below -1
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 1] < $threshold} {
            set below $index
        }
        incr index
    }
    if {$below < 0} {
        set rise [lindex $cycles 0 0]
    } elseif {$below == [llength $cycles] - 1} {
        error "envelope ends below 90% of its final swing"
    } else {
        lassign [lindex $cycles $below] ta xa
        lassign [lindex $cycles $below+1] tb xb
        set rise [expr {$ta + ($tb - $ta) * ($threshold - $xa) / ($xb - $xa)}]
    }
    dict create t90 [expr {$rise - $t_edge}] final $final move $move
}

# WORST CASE

proc least {values} {
    set worst {}
    dict for {name value} $values {
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

proc largest {values} {
    set worst {}
    dict for {name value} $values {
        if {$worst eq {} || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# POST SCRIPTS

proc bench_folder {} {
    if {[llength $::argv] > 1} {
        error "usage: tclsh [file tail $::argv0] ?DIR?"
    }
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no folder given and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $folder]} {
        error "$folder: folder not found"
    }
    return $folder
}

# Name the file in an error raised while measuring it.
proc about {path body} {
    if {[catch {uplevel 1 $body} result]} {
        error "$path: $result"
    }
    return $result
}

proc figure {name value} {
    lappend ::figures $name $value
}

# Print nothing on stdout until every figure is known, so a failure leaves no partial set.
proc run_post {body} {
    set ::figures {}
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file rootname [file tail $::argv0]]: $message"
        exit 1
    }
    foreach {name value} $::figures {
        puts "$name = [format %.6g $value]"
    }
    exit 0
}
