proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number_after {path text pattern} {
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "$path: no line matching '$pattern'"
    }
    return $value
}

# ARGUMENTS
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh swing_table.tcl CORNERS SUPPLIES SPEC_STEADY_FOLDER..."
    exit 1
}
lassign $argv corners supplies
set corners [regexp -all -inline {[^ ,]+} $corners]
set supplies [regexp -all -inline {[^ ,]+} $supplies]
set folders [lrange $argv 2 end]

# RUNS
# Every run is tied to its corner and supply by the deck's own parameters, not by its folder name
# alone, because a sweep of vdd leaves vddo at the corner's value unless it is swept too.
if {[catch {
    set runs {}
    foreach folder $folders {
        set found [glob -nocomplain -type d -directory $folder *]
        if {[llength $found] == 0} {
            error "$folder: no run folders"
        }
        foreach run $found {
            set name [file tail $run]
            if {![regexp {^([a-z_]+?)_vdd_([0-9.]+)(_vddo_([0-9.]+))?$} $name -> corner vdd]} {
                error "$run: not a run of one corner and supply"
            }
            set deck [file join $run run.sp]
            set text [read_text $deck]
            set deck_vdd [number_after $deck $text {^\.param vdd=(\S+)$}]
            set deck_vddo [number_after $deck $text {^\.param vddo=(\S+)$}]
            if {$deck_vdd != $vdd || $deck_vddo != $vdd} {
                error "$deck: vdd $deck_vdd and vddo $deck_vddo, expected both at $vdd"
            }
            if {[dict exists $runs $corner $vdd]} {
                error "$run: a second run of $corner at $vdd V"
            }
            set post [file join $run post.log]
            set text [read_text $post]
            dict set runs $corner $vdd [list \
                [number_after $post $text {^swing_c0_lo_mvpp = (\S+)$}] \
                [number_after $post $text {^swing_c3_hi_mvpp = (\S+)$}]]
        }
    }
    foreach corner $corners {
        foreach vdd $supplies {
            if {![dict exists $runs $corner $vdd]} {
                error "no run of $corner at $vdd V in $folders"
            }
        }
    }
    set count 0
    dict for {corner points} $runs {
        incr count [dict size $points]
    }
    if {$count != [llength $corners] * [llength $supplies]} {
        error "$count runs, expected [llength $corners] corners at [llength $supplies] supplies"
    }
} message]} {
    puts stderr "swing_table: $message"
    exit 1
}

# TABLE
# One block a corner, for gnuplot's index
puts "# Written by doc/plots/swing_table.tcl from the steady runs in $folders"
foreach corner $corners {
    puts "# $corner: vdd_v swing_c0_lo_mvpp swing_c3_hi_mvpp"
    foreach vdd $supplies {
        lassign [dict get $runs $corner $vdd] code0 code3
        puts [format "%.2f %.1f %.1f" $vdd $code0 $code3]
    }
    puts "\n"
}
