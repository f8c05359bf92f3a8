set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases model]
set model [file join $root model vco_model.sv]
set testbench [file join $root tests model vco_model_tb.sv]
set compare [file join $root benches model_compare.sv]
set benchmark [file join $root tests model vco_model_bench.sv]
set fit_test [file join $root tests model fit_test.tcl]
set build_seconds 900
set run_seconds 120

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vco_model_tests.[pid]]
file delete -force $scratch
file mkdir $scratch

# REPORTING
set passed 0
set failed 0
proc report {name problem} {
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        incr ::failed
    }
}

# COMMANDS
# Every command runs under timeout(1), and its exit code and combined output are kept.
# timeout exits with 124 on a time-out and 125 to 127 when it cannot run the command.
proc status_of {options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return "none ($code)"
}

proc run {seconds command} {
    set log [file join $::scratch run.log]
    set code 0
    if {[catch {exec timeout $seconds {*}$command > $log 2>@1} message options]} {
        set code [status_of $options]
        if {![string is integer $code]} {
            set code "$code: $message"
        }
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    return [dict create code $code output $output]
}

# At most two builds at once, each on one job
proc collect {name channel} {
    append ::build_output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::build_code($name) 0
        if {[catch {close $channel} message options]} {
            set ::build_code($name) [status_of $options]
        }
        incr ::builds_running -1
    }
}

proc build_together {builds} {
    set ::builds_running 0
    foreach {name command} $builds {
        set ::build_output($name) ""
        set channel [open "|[list timeout $::build_seconds {*}$command] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        incr ::builds_running
    }
    while {$::builds_running > 0} {
        vwait ::builds_running
    }
}

proc problem_of {result} {
    set code [dict get $result code]
    if {$code eq "124"} {
        return "timed out"
    }
    return "exit $code"
}

proc last_lines {text} {
    join [lrange [split [string trim $text] \n] end-5 end] " | "
}

# TOOLS
set tools_missing {}
foreach tool {iverilog vvp verilator timeout} {
    if {[auto_execok $tool] eq ""} {
        lappend tools_missing $tool
    }
}

# BUILDS
# Icarus first, then both Verilator builds side by side. The benchmark is built twice in Icarus,
# with the table and with the equations evaluated at every update.
set binaries {}
foreach {top source options} [list vco_model_tb $testbench {} model_compare $compare {} \
        vco_model_bench $benchmark {} vco_model_bench_direct $benchmark {-Pvco_model_bench.TABULATE=0}] {
    set name icarus_build_$top
    if {"iverilog" in $tools_missing || "vvp" in $tools_missing || "timeout" in $tools_missing} {
        report $name "iverilog, vvp or timeout is not on the PATH"
        continue
    }
    set output [file join $scratch $top.vvp]
    set result [run $build_seconds [list iverilog -g2012 {*}$options -o $output $model $source]]
    if {[dict get $result code] ne "0"} {
        report $name "[problem_of $result]: [last_lines [dict get $result output]]"
    } elseif {[string trim [dict get $result output]] ne ""} {
        report $name "warnings: [last_lines [dict get $result output]]"
    } else {
        report $name ""
        dict set binaries icarus,$top [list vvp -n $output]
    }
}

set builds {}
foreach top {vco_model_tb model_compare} source [list $testbench $compare] {
    lappend builds verilator_build_$top [list verilator --binary --timing -j 1 --top-module $top \
        -Mdir [file join $scratch verilator_$top] -o $top $model $source]
}
if {"verilator" in $tools_missing || "timeout" in $tools_missing} {
    foreach {name command} $builds {
        report $name "verilator or timeout is not on the PATH"
    }
} else {
    set start [clock milliseconds]
    build_together $builds
    puts [format "Verilator builds took %.1f s side by side" [expr {([clock milliseconds] - $start) / 1000.0}]]
    foreach top {vco_model_tb model_compare} {
        set name verilator_build_$top
        set binary [file join $scratch verilator_$top $top]
        if {$build_code($name) ne "0"} {
            set problem [expr {$build_code($name) eq "124" ? "timed out" : "exit $build_code($name)"}]
            report $name "$problem: [last_lines $build_output($name)]"
        } elseif {[regexp -line {^%Warning} $build_output($name)]} {
            report $name "warnings: [lindex [regexp -all -inline -line {^%Warning.*$} $build_output($name)] 0]"
        } elseif {![file executable $binary]} {
            report $name "no binary at $binary"
        } else {
            report $name ""
            dict set binaries verilator,$top [list $binary]
        }
    }
}

# CASES
# Each bad file must end the run with a non-zero exit and a $fatal message that names the fault.
set fatal_marker {^(FATAL|\[\d+\] %Fatal): }
set bad_files {
    missing_parameter       {missing parameter startup_bias_tau_s}
    garbled_value           {parameter varactor_f: value '2\.04847e-13x' is not a number}
    wrong_table_length      {parameter tank_ohm has 8 values but tank_hz has 9}
    not_rising              {parameter varactor_volts does not rise \(value 12, 0\.2, after 0\.3\)}
    repeated_parameter      {parameter core_knee_v is repeated, first given on line 11}
    unknown_parameter       {unknown parameter core_knee$}
    non_positive_inductance {parameter inductance_h must be positive}
    empty_value             {parameter startup_bias_tau_s has 0 values, 1 expected}
}

proc expect_fatal {name command pattern} {
    set result [run $::run_seconds $command]
    set output [dict get $result output]
    if {[dict get $result code] eq "0"} {
        return [report $name "exit 0: [last_lines $output]"]
    }
    if {[dict get $result code] eq "124"} {
        return [report $name "timed out"]
    }
    if {![regexp -line $::fatal_marker $output]} {
        return [report $name "[problem_of $result] without a \$fatal message: [last_lines $output]"]
    }
    if {![regexp -line $pattern $output]} {
        return [report $name "the message does not match '$pattern': [last_lines $output]"]
    }
    report $name ""
}

# Point lines of a model_compare run, as a dict from index to frequency
proc compare_points {output} {
    set points {}
    foreach line [split $output \n] {
        if {[regexp {^point (\d+) code ([0-3]) vtune (\S+) frequency_hz (\S+) current_a (\S+) amplitude_vpp (\S+)$} \
                $line -> index code tune hz amps swing]} {
            dict set points $index $hz
        }
    }
    return $points
}

proc regex_quote {text} {
    regsub -all {[][\\.*+?(){}|^$]} $text {\\&}
}

set point_indices {}
for {set index 0} {$index < 28} {incr index} {
    lappend point_indices $index
}
set good [file join $cases good.params]
set points_file [file join $cases points.txt]
set frequencies {}
foreach simulator {icarus verilator} {
    if {![dict exists $binaries $simulator,vco_model_tb]} {
        foreach case [concat good known_answers [dict keys $bad_files] missing_file no_plusarg] {
            report ${simulator}_$case "the testbench was not built"
        }
    } else {
        set command [dict get $binaries $simulator,vco_model_tb]
        set result [run $run_seconds [concat $command [list +parameters=$good]]]
        set output [dict get $result output]
        if {[dict get $result code] ne "0"} {
            report ${simulator}_good "[problem_of $result]: [last_lines $output]"
        } elseif {![regexp -line {^PASS$} $output]} {
            report ${simulator}_good "no PASS line: [last_lines $output]"
        } elseif {[regexp -line {^failed: .*$} $output failure]} {
            report ${simulator}_good "PASS printed after '$failure'"
        } else {
            report ${simulator}_good ""
        }

        set result [run $run_seconds [concat $command [list +parameters=[file join $cases flat.params] +known_answers]]]
        set output [dict get $result output]
        if {[dict get $result code] ne "0"} {
            report ${simulator}_known_answers "[problem_of $result]: [last_lines $output]"
        } elseif {![regexp -line {^PASS$} $output]} {
            report ${simulator}_known_answers "no PASS line: [last_lines $output]"
        } elseif {[regexp -line {^failed: .*$} $output failure]} {
            report ${simulator}_known_answers "PASS printed after '$failure'"
        } elseif {![regexp {VTUNE 1\.100 V is outside 0\.1 to 1\.0 V} $output]} {
            report ${simulator}_known_answers "no warning for VTUNE at 1.1 V"
        } elseif {![regexp {VDD 0\.850 V is below 1\.08 V} $output]} {
            report ${simulator}_known_answers "no warning for VDD at 0.85 V"
        } else {
            report ${simulator}_known_answers ""
        }

        foreach {case pattern} $bad_files {
            set file [file join $cases $case.params]
            expect_fatal ${simulator}_$case [concat $command [list +parameters=$file]] \
                "[regex_quote $file].*$pattern"
        }
        set missing [file join $cases no_such_file.params]
        expect_fatal ${simulator}_missing_file [concat $command [list +parameters=$missing]] \
            "cannot open parameter file [regex_quote $missing]"
        expect_fatal ${simulator}_no_plusarg $command {no \+parameters=FILE plusarg}
    }

    if {![dict exists $binaries $simulator,model_compare]} {
        foreach case {compare compare_garbled_points compare_no_points} {
            report ${simulator}_$case "the comparison top was not built"
        }
        continue
    }
    set command [dict get $binaries $simulator,model_compare]
    set result [run $run_seconds [concat $command [list +parameters=$good +points=$points_file]]]
    set output [dict get $result output]
    set points [compare_points $output]
    if {[dict get $result code] ne "0"} {
        report ${simulator}_compare "[problem_of $result]: [last_lines $output]"
    } elseif {![regexp -line {^startup_s = (\S+)$} $output -> startup] || ![string is double -strict $startup]
              || $startup <= 0} {
        report ${simulator}_compare "no positive startup_s line: [last_lines $output]"
    } elseif {[lsort -integer [dict keys $points]] ne $point_indices} {
        report ${simulator}_compare "point lines [lsort -integer [dict keys $points]], 0 to 27 expected"
    } elseif {![regexp -line {^points = 28$} $output]} {
        report ${simulator}_compare "no 'points = 28' line: [last_lines $output]"
    } else {
        report ${simulator}_compare ""
        dict set frequencies $simulator $points
    }
    expect_fatal ${simulator}_compare_garbled_points \
        [concat $command [list +parameters=$good +points=[file join $cases garbled_points.txt]]] \
        {line 4: '0\.55V' is not a number}
    expect_fatal ${simulator}_compare_no_points [concat $command [list +parameters=$good]] \
        {no \+points=FILE plusarg}
}

# The two simulators place the same edges, so their frequencies agree far inside 1e-9
if {[dict size $frequencies] != 2} {
    report simulators_agree "the comparison top did not run in both simulators"
} else {
    set worst 0.0
    set problem ""
    foreach index [dict keys [dict get $frequencies icarus]] {
        set icarus_hz [dict get $frequencies icarus $index]
        if {![dict exists $frequencies verilator $index]} {
            set problem "point $index is missing from the Verilator run"
            break
        }
        set verilator_hz [dict get $frequencies verilator $index]
        set worst [expr {max($worst, abs($verilator_hz - $icarus_hz) / $icarus_hz)}]
    }
    if {$problem eq "" && $worst > 1e-9} {
        set problem [format "largest relative difference %.3g" $worst]
    }
    report simulators_agree $problem
}

# FITS
# The model bench's fits on synthetic start-up records
set result [run $run_seconds [list tclsh $fit_test]]
if {[dict get $result code] ne "0"} {
    report fits "[problem_of $result]: [last_lines [dict get $result output]]"
} elseif {![regexp -line {^(\d+) passed, 0 failed$} [dict get $result output] -> count] || $count == 0} {
    report fits "no clean summary line: [last_lines [dict get $result output]]"
} else {
    report fits ""
}

# BENCHMARK
# Wall times in Icarus on the realistic parameter file, each less the time to read the file and
# start. The pass needs the equations to be evaluated at least twenty times less often per VTUNE
# update than without the table, a count that a loaded machine cannot move.
set update_count 10000
set edge_count 50000
set direct_count 200
proc timed {command} {
    set start [clock milliseconds]
    set result [run $::run_seconds $command]
    dict set result seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}
proc lookups_of {output} {
    if {![regexp -line {^lookups_per_update = (\S+)$} $output -> count] || ![string is double -strict $count]} {
        return ""
    }
    return $count
}
if {![dict exists $binaries icarus,vco_model_bench] || ![dict exists $binaries icarus,vco_model_bench_direct]} {
    report benchmark "the benchmark was not built"
} else {
    set command [concat [dict get $binaries icarus,vco_model_bench] [list +parameters=$good]]
    set direct [concat [dict get $binaries icarus,vco_model_bench_direct] [list +parameters=$good]]
    set base [timed $command]
    set updates [timed [concat $command +updates=$update_count]]
    set edges [timed [concat $command +edges=$edge_count]]
    set equations [timed [concat $direct +updates=$direct_count]]
    set problem ""
    foreach {name result} [list base $base updates $updates edges $edges equations $equations] {
        if {[dict get $result code] ne "0" && $problem eq ""} {
            set problem "$name run: [problem_of $result]: [last_lines [dict get $result output]]"
        }
    }
    if {$problem eq ""} {
        set tabulated [lookups_of [dict get $updates output]]
        set untabulated [lookups_of [dict get $equations output]]
        set update_seconds [expr {[dict get $updates seconds] - [dict get $base seconds]}]
        set edge_seconds [expr {[dict get $edges seconds] - [dict get $base seconds]}]
        set direct_seconds [expr {([dict get $equations seconds] - [dict get $base seconds]) * $update_count / $direct_count}]
        puts [format "benchmark: %d VTUNE updates %.2f s, %d output edges %.2f s, ratio %.2f" \
            $update_count $update_seconds $edge_count $edge_seconds [expr {$update_seconds / max($edge_seconds, 1e-3)}]]
        puts [format "benchmark: without the table %d updates take about %.1f s (from %d)" $update_count $direct_seconds $direct_count]
        if {$tabulated eq "" || $untabulated eq ""} {
            set problem "no lookups_per_update line"
        } else {
            puts [format "benchmark: C-V evaluations per update %.3f with the table, %.3f without" $tabulated $untabulated]
            if {$untabulated <= 0 || 20 * $tabulated > $untabulated} {
                set problem [format "%.3f C-V evaluations per update against %.3f without the table, under a twentieth expected" \
                    $tabulated $untabulated]
            }
        }
    }
    report benchmark $problem
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
