set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas wave.tcl]

# KNOWN MISSES
# One line each: case name, a regular expression that the whole failure must match, and the reason,
# separated by tabs. A listed case that passes, or fails otherwise, is an unexpected failure.
set known_misses {}
set handle [open [file join $root tests known_misses.txt]]
set number 0
foreach line [split [read $handle] \n] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    set fields [split $line \t]
    if {[llength $fields] != 3 || [lindex $fields 1] eq "" || [string trim [lindex $fields 2]] eq ""} {
        puts "FAIL tests/known_misses.txt line $number: expected name, failure pattern and reason, tab-separated"
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign $fields name pattern
    if {[dict exists $known_misses $name]} {
        puts "FAIL tests/known_misses.txt line $number: $name is listed twice"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set known_misses $name $pattern
}
close $handle

# REPORTING
set passed 0
set failed {}
set unexpected {}
set reported {}
proc report {name problem} {
    global known_misses reported
    if {[dict exists $reported $name]} {
        set problem "case name reported twice"
        dict unset known_misses $name
    }
    dict set reported $name 1
    if {[dict exists $known_misses $name]} {
        set pattern [dict get $known_misses $name]
        if {$problem eq ""} {
            puts "FAIL $name: passes, but is listed as a known miss"
            lappend ::unexpected $name
        } elseif {[regexp -- "^(?:$pattern)\$" $problem]} {
            puts "MISS $name: $problem"
        } else {
            puts "FAIL $name: $problem (listed as a known miss that fails with: $pattern)"
            lappend ::unexpected $name
        }
        lappend ::failed $name
        return
    }
    if {$problem eq ""} {
        puts "ok $name"
        incr ::passed
    } else {
        puts "FAIL $name: $problem"
        lappend ::failed $name
        lappend ::unexpected $name
    }
}

proc close_to {value expected tolerance} {
    if {[string match *% $tolerance]} {
        set limit [expr {abs($expected) * [string trimright $tolerance %] / 100.0}]
    } else {
        set limit $tolerance
    }
    expr {abs($value - $expected) <= $limit}
}

# CASE FOLDERS
# Records are committed gzipped. Each folder is inflated once into a scratch folder, and the
# scripts read that copy.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] run_tests.[pid]]
file delete -force $scratch

proc case_folder {folder} {
    global cases scratch
    set source [file join $cases $folder]
    set target [file join $scratch $folder]
    if {[file isdirectory $target] || ![file isdirectory $source]} {
        return $target
    }
    file mkdir $target
    foreach path [glob -nocomplain -directory $source *] {
        set name [file tail $path]
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        if {[string match *.gz $name]} {
            set data [zlib gunzip $data]
            set name [file rootname $name]
        }
        set channel [open [file join $target $name] wb]
        puts -nonewline $channel $data
        close $channel
    }
    return $target
}

# POST SCRIPT RUNS

# Run a post script once on a case folder, keeping exit code, stdout, stderr and the parsed figures.
proc run {script folder} {
    global root cases runs
    set key $script/$folder
    if {[info exists runs($key)]} {
        return $runs($key)
    }
    close [file tempfile out_path]
    close [file tempfile error_path]
    set code 0
    if {[catch {
        exec [info nameofexecutable] [file join $root meas $script.tcl] [case_folder $folder] \
            > $out_path 2> $error_path
    } message options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "none ($message)"}]
    }
    set out [string trimright [read [set channel [open $out_path]]] \n]
    close $channel
    set errors [string trim [read [set channel [open $error_path]]]]
    close $channel
    file delete $out_path $error_path

    set figures {}
    set stray {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    set runs($key) [dict create code $code stderr $errors figures $figures stray $stray stdout $out]
}

# A script that notes its worst case on stderr is given the note's regular expression.
proc expect_figures {name script folder checks {note {}}} {
    set result [run $script $folder]
    if {[dict get $result code] != 0} {
        return [report $name "exit [dict get $result code]: [dict get $result stderr]"]
    }
    if {$note eq {} && [dict get $result stderr] ne ""} {
        return [report $name "stderr on success: [dict get $result stderr]"]
    }
    if {$note ne {} && ![regexp -- $note [dict get $result stderr]]} {
        return [report $name "note '[dict get $result stderr]' does not match '$note'"]
    }
    if {[llength [dict get $result stray]]} {
        return [report $name "stdout line not a figure: [lindex [dict get $result stray] 0]"]
    }
    set figures [dict get $result figures]
    foreach {figure expected tolerance} $checks {
        if {![dict exists $figures $figure]} {
            return [report $name "no figure $figure"]
        }
        set value [dict get $figures $figure]
        if {![close_to $value $expected $tolerance]} {
            return [report $name "$figure = $value, expected $expected within $tolerance"]
        }
    }
    report $name ""
}

# The stated reason is a regular expression; with a group, its number is checked as well.
proc expect_failure {name script folder reason {expected {}} {tolerance {}}} {
    set result [run $script $folder]
    set errors [dict get $result stderr]
    if {[dict get $result code] != 1} {
        return [report $name "exit [dict get $result code], expected 1"]
    }
    if {[dict get $result stdout] ne ""} {
        return [report $name "stdout on failure: [lindex [split [dict get $result stdout] \n] 0]"]
    }
    if {![regexp -- $reason $errors -> number]} {
        return [report $name "failed for another reason: $errors"]
    }
    if {$expected ne {} && ![close_to $number $expected $tolerance]} {
        return [report $name "failed with $number, expected $expected within $tolerance: $errors"]
    }
    report $name ""
}

# Mean of A exp(-t / tau) over the first span seconds
proc decay_mean {amplitude tau span} {
    expr {$amplitude * $tau * (1 - exp(-$span / $tau)) / $span}
}

# LIBRARY RUNS

proc expect_error {name reason body} {
    if {![catch {uplevel #0 $body} message]} {
        return [report $name "no error, returned $message"]
    }
    if {![regexp -- $reason $message]} {
        return [report $name "failed for another reason: $message"]
    }
    report $name ""
}

proc expect_true {name body} {
    if {[catch {uplevel #0 $body} problem]} {
        set problem "error: $problem"
    }
    report $name $problem
}

# Tones are given by their period in picoseconds, as the generator writes them
proc ghz {period} {
    expr {1000.0 / $period}
}

# Overlap of band k over band k+1 in percent, from the periods of the four bands' edges
proc overlap {periods code} {
    lassign [lmap period [lrange $periods [expr {2 * $code}] [expr {2 * $code + 3}]] {ghz $period}] low high next_low next_high
    expr {100 * ($high - $next_low) / min($high - $low, $next_high - $next_low)}
}

# OUTPUT
expect_figures output_frequency_mid output output_tones [list f_mid_ghz [ghz 195] 0.05%]
expect_figures output_frequency_2500 output output_tones {f_low_ghz 2.5 0.05%}
expect_figures output_frequency_offset output output_tones {f_high_ghz 4.9375 0.05%}
expect_figures output_current_whole_cycles output output_tones {buffer_mid_ma 1.0 0.2% buffer_low_ma 0.8 0.2%}
# The 8 ns window holds 39.5 cycles at 4.9375 GHz and a plain mean over it reads 0.4% low.
expect_figures output_current_cut_cycle output output_tones {buffer_high_ma 1.2 0.2%}
expect_figures output_current_largest_high output output_tones {buffer_ma 1.2 0.2%}
expect_figures output_current_largest_mid output output_swing_mid {buffer_ma 1.4 0.2%}
expect_figures output_current_largest_low output output_swing_high {buffer_ma 1.3 0.2%}
expect_figures output_swing_least_low output output_tones {div_swing_mvpp 300 0.5% div_swing_mid_mvpp 400 0.5%}
expect_figures output_swing_least_mid output output_swing_mid {div_swing_mvpp 250 0.5%}
expect_figures output_swing_least_high output output_swing_high {div_swing_mvpp 220 0.5%}
expect_failure output_sinking_supply output output_sinking {out_low\.txt: i\(vddo\) averages .* sinks current}
expect_figures output_settled output output_tones {settle_mv 0 0.05 drift_mhz 0 0.02}
expect_failure output_unsettled output output_unsettled \
    {out_high\.txt: v\(xvco\.xcore\.gate_n1\) - v\(xvco\.xcore\.bias_n\) averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} 2.5 5%

# STARTUP
# The envelope is still 0.2% short of 0.9 V in the final window, so t90 is expected against
# the window mean of the envelope rather than against 43 ns * ln 10.
set tau 43e-9
set final [expr {1.8 * (1 - $tau / 50e-9 * (exp(-250e-9 / $tau) - exp(-300e-9 / $tau)))}]
set t90 [expr {-$tau * log(1 - 0.9 * $final / 1.8)}]
expect_figures startup_slow_t90 startup startup_slow [list t90_ns [expr {$t90 * 1e9}] 1%]
expect_figures startup_slow_final startup startup_slow [list final_mvpp [expr {$final * 1e3}] 0.2%]
expect_figures startup_fast_t90 startup startup_fast [list t90_ns [expr {2 * log(10)}] 1% final_mvpp 1800 0.2%]
expect_failure startup_squegging startup startup_squegging {envelope moves by ([0-9.]+)% of its mean} 10 10%
expect_failure startup_seed startup startup_seed {final swing .*below the 600 mVpp floor}
expect_failure startup_flat startup startup_flat {below the 600 mVpp floor, no whole cycle between 250 and 300 ns}
expect_failure startup_small startup startup_small {final swing ([0-9.]+) mVpp is below the 600 mVpp floor} 50 1%
# Cycles are cut from the edge onwards, so the two envelopes differ by their interpolation alone.
expect_true startup_edge_offset {
    set wave [read_wave [file join [case_folder startup_slow] startup.txt]]
    set time [dict get $wave time]
    set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
    set late [dict get [startup $time $tank 1e-9 300e-9 250e-9 300e-9 0.6] t90]
    set early [dict get [startup $time $tank 0 300e-9 250e-9 300e-9 0.6] t90]
    expr {abs($early - $late - 1e-9) < 1e-12 ? "" : "edge at 0 gives [expr {($early - $late) * 1e9}] ns more"}
}
# The supply edge at 20 ns: the same growth as startup_slow from the edge, its final window
# 230 to 280 ns after the edge. A script that took the edge as 0 reads t90 20 ns late.
set late_final [expr {1.8 * (1 - $tau / 50e-9 * (exp(-230e-9 / $tau) - exp(-280e-9 / $tau)))}]
set late_t90 [expr {-$tau * log(1 - 0.9 * $late_final / 1.8)}]
expect_figures startup_late_edge startup startup_late_edge \
    [list t90_ns [expr {$late_t90 * 1e9}] 1% final_mvpp [expr {$late_final * 1e3}] 0.2%]
expect_failure startup_no_edge startup startup_no_edge {supply is above 1% of its final 1\.2 V from the first sample, no supply edge}

# BANDS
# Band edges as periods in ps, c0 low and high first. The least overlap is c0_c1 in the first
# folder and c2_c3 in the second, so the least is found from either end.
set example {212 202 206 196 200 190 194 186}
set checks [list overlap_min_pct [overlap $example 0] 0.2 f_min_ghz [ghz 212] 0.05% f_max_ghz [ghz 186] 0.05%]
foreach code {0 1 2 3} {low high} $example {
    lappend checks f_c${code}_lo_ghz [ghz $low] 0.05% f_c${code}_hi_ghz [ghz $high] 0.05%
}
expect_figures bands_example bands bands_example $checks
expect_figures bands_settled bands bands_example {settle_mv 0 0.05 drift_mhz 0 0.02}
foreach {name periods least low high} {
    bands_least_first {212 202 204 192 200 190 194 186} 0 212 186
    bands_least_last {216 204 208 196 200 190 192 184} 2 216 184
} {
    set checks [list overlap_min_pct [overlap $periods $least] 0.2 f_min_ghz [ghz $low] 0.05% f_max_ghz [ghz $high] 0.05%]
    foreach code {0 1 2} {
        lappend checks overlap_c${code}_c[expr {$code + 1}]_pct [overlap $periods $code] 0.2
    }
    expect_figures $name bands $name $checks
}
expect_failure bands_out_of_order bands bands_out_of_order {band bottoms not in rising order with the code: c0 at 4\.8544 GHz, c1 at 4\.717 GHz}
expect_failure bands_not_rising bands bands_not_rising {band c2 does not rise with VTUNE}
expect_failure bands_unsettled bands bands_unsettled \
    {band_c2_hi\.txt: v\(xvco\.xcore\.gate_p2\) - v\(xvco\.xcore\.bias_p\) averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} 5 5%
# 0.5 MHz/ns over the window puts the centres of its halves 2 MHz apart
expect_failure bands_chirp bands bands_chirp \
    {band_c1_lo\.txt: frequency moves by ([0-9.]+) MHz between the halves of the window .*more than 0\.5 MHz, not settled} 2 10%
expect_failure bands_missing_bias bands bands_missing_bias {band_c3_lo\.txt: no column v\(xvco\.xcore\.bias_p\) in the header}
# The plate decays from 5 mV with 6.4 ns from the first rising crossing, 52.05 ns, to the last
# one in the window, 38 cycles of 206 ps later.
expect_failure bands_drifting_plate bands bands_drifting_plate \
    {band_c1_lo\.txt: v\(xvco\.xbank\.cell0_n\) - v\(xvco\.xbank\.plate_bias0\) averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} \
    [decay_mean 5 6.4e-9 [expr {38 * 206e-12}]] 1%

# STEADY
expect_figures steady_imbalance_plus_larger steady steady_first_worse {imbalance_c0_lo_pct 18.1818 0.05}
expect_figures steady_imbalance_minus_larger steady steady_second_worse {imbalance_c3_hi_pct 18.1818 0.05}
expect_figures steady_imbalance_equal steady steady_first_worse {imbalance_c3_hi_pct 0 0.05}
expect_figures steady_first_worse steady steady_first_worse {
    swing_mvpp 1100 0.2% core_ma 2.5 0.2% imbalance_pct 18.1818 0.05
    swing_c3_hi_mvpp 1400 0.2% core_c3_hi_ma 2.0 0.2%
}
expect_figures steady_second_worse steady steady_second_worse {
    swing_mvpp 1100 0.2% core_ma 2.5 0.2% imbalance_pct 18.1818 0.05
    swing_c0_lo_mvpp 1400 0.2% core_c0_lo_ma 2.0 0.2%
}
expect_failure steady_sinking_supply steady steady_sinking {steady_c3_hi\.txt: i\(vdd\) averages .* sinks current}
expect_figures steady_settled steady steady_settled {
    settle_mv 0 0.05 drift_mhz 0 0.02 swing_mvpp 1400 0.2% core_ma 2.0 0.2% imbalance_pct 0 0.05
}
# Both drifting nodes start at the first rising crossing of the window, 45.07 ns, which is
# followed by 24 whole cycles of 5 GHz.
expect_failure steady_drifting_plate steady steady_drifting_plate \
    {steady_c3_hi\.txt: v\(xvco\.xbank\.cell2_p\) - v\(xvco\.xbank\.plate_bias1\) averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} \
    [decay_mean 4 7.8e-9 4.8e-9] 1%
expect_failure steady_unsettled steady steady_unsettled \
    {steady_c0_lo\.txt: v\(xvco\.xcore\.gate_p1\) - v\(xvco\.xcore\.bias_p\) averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} 3 5%
expect_failure steady_drifting_varactor steady steady_drifting_varactor \
    {steady_c0_lo\.txt: v\(xvco\.xvaractor\.gate_n\) - 0 averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} \
    [decay_mean -4 11e-9 4.8e-9] 1%
expect_failure steady_missing_plate_bias steady steady_missing_plate_bias \
    {steady_c3_hi\.txt: no column v\(xvco\.xbank\.plate_bias1\) in the header}

# PUSHING
# 200 and 198 ps, 50.5 MHz apart for 0.1 V
set pushing [expr {abs([ghz 198] - [ghz 200]) * 1e4}]
expect_figures pushing_rising pushing pushing_rising [list mhz_per_v $pushing 1% f_lo_ghz 5.0 0.05% f_hi_ghz [ghz 198] 0.05%]
expect_figures pushing_swapped pushing pushing_swapped [list mhz_per_v $pushing 1% f_lo_ghz [ghz 198] 0.05% f_hi_ghz 5.0 0.05%]
expect_figures pushing_swings pushing pushing_rising {swing_lo_mvpp 1200 0.5% swing_hi_mvpp 1400 0.5%}
expect_figures pushing_swings_swapped pushing pushing_swapped {swing_lo_mvpp 1400 0.5% swing_hi_mvpp 1200 0.5%}
expect_figures pushing_settled pushing pushing_rising {settle_mv 0 0.05 drift_mhz 0 0.02}
expect_figures pushing_fractional pushing pushing_fractional [list f_lo_ghz [ghz 214] 0.05%]
expect_figures pushing_fractional_settle pushing pushing_fractional {settle_mv 0 0.05}
# The fractional cases prove something only while a plain mean over the window would fail them.
expect_true pushing_fractional_plain_mean {
    set wave [read_wave [file join [case_folder pushing_fractional] push_lo.txt]]
    set mean [expr {[integral [dict get $wave time] [dict get $wave v(xvco.xvaractor.gate_p)] 52e-9 60e-9] / 8e-9}]
    expr {abs($mean) > 2e-3 ? "" : "a plain mean reads only [expr {$mean * 1e3}] mV"}
}
expect_failure pushing_unsettled_ground pushing pushing_unsettled_ground \
    {push_hi\.txt: v\(xvco\.xvaractor\.gate_n\) - 0 averages (-?[0-9.]+) mV over whole periods, more than 2 mV, bias not settled} -3 5%
# The second case swaps the two records of the first
expect_figures pushing_settle_first_worse pushing pushing_settle_first_worse {settle_mv 1.5 5%}
expect_figures pushing_settle_second_worse pushing pushing_settle_second_worse {settle_mv 1.5 5%}
# 0.05 MHz/ns puts the halves 0.2 MHz apart, inside the limit
expect_figures pushing_slow_chirp pushing pushing_slow_chirp {drift_mhz 0.2 10% settle_mv 0 0.05}

# STRESS
# Outside its paused intervals the record peaks at 1.2 V in the bank, an inverter input on VDD
# against its grounded source, at 1.15 V in the core and at 0.95 V in the buffer.
expect_figures stress_healthy stress stress_healthy {
    oxide_peak_v 1.2 0.0005 oxide_core_v 1.15 0.0005 oxide_bank_v 1.2 0.0005 oxide_buffer_v 0.95 0.0005
} {worst is xinvert0_n, gate to source, 1\.2 V}
expect_figures stress_core_exceeds stress stress_core_exceeds {
    oxide_peak_v 1.45 0.0005 oxide_core_v 1.45 0.0005 oxide_bank_v 1.2 0.0005 oxide_buffer_v 0.95 0.0005
} {worst is xmn1, gate to drain, 1\.45 V at 0\.3[0-9]* ns}
expect_figures stress_bank_drain stress stress_bank_drain {
    oxide_peak_v 1.45 0.0005 oxide_bank_v 1.45 0.0005 oxide_core_v 1.15 0.0005 oxide_buffer_v 0.95 0.0005
} {worst is xswitch1, gate to drain, 1\.45 V at 0\.6[0-9]* ns}
# xmp2 has 1.30 V gate to source and 1.40 V gate to body
expect_figures stress_body_only stress stress_body_only {
    oxide_peak_v 1.40 0.0005 oxide_core_v 1.40 0.0005
} {worst is xmp2, gate to body, 1\.4 V}
expect_figures stress_worst_first stress stress_worst_first {
    oxide_peak_v 1.45 0.0005 oxide_core_v 1.45 0.0005
} {worst is xmn1, gate to drain, 1\.45 V at 0\.3[0-9]* ns}
expect_figures stress_worst_last stress stress_worst_last {
    oxide_peak_v 1.45 0.0005 oxide_core_v 1.45 0.0005
} {worst is xmp2, gate to body, 1\.45 V at 0\.6[0-9]* ns}

# BAD INPUTS
foreach {script file column} {
    output out_mid.txt i(vddo)
    startup startup.txt v(xvco.tn)
    bands band_c0_lo.txt v(xvco.tn)
    steady steady_c0_lo.txt i(vdd)
    pushing push_lo.txt v(xvco.tn)
    stress stress.txt v(xvco.xbank.gate1)
} {
    set file [string map {. \\.} $file]
    set column [string map {( \\( ) \\) . \\.} $column]
    expect_failure ${script}_truncated_row $script ${script}_truncated_row \
        "$file line \[0-9\]+: \[0-9\]+ fields, the header has \[0-9\]+ \\(truncated\\)"
    # The stress record has no window, so it has no truncated window either
    if {$script ne "stress"} {
        expect_failure ${script}_truncated_window $script ${script}_truncated_window \
            "$file: record ends at .* before the window end at .* \\(truncated\\)"
    }
    expect_failure ${script}_empty $script ${script}_empty "$file: empty file"
    expect_failure ${script}_garbled $script ${script}_garbled "$file line \[0-9\]+: '\[0-9.e+-\]+x' is not a number"
    expect_failure ${script}_missing_file $script ${script}_missing_file "$file: file not found"
    expect_failure ${script}_missing_column $script ${script}_missing_column "$file: no column $column in the header"
}

# READER
foreach {name reason} {
    header_only {header but no rows}
    time_repeats {line 4: time .* does not increase}
    not_a_number {line 3: 'nan' is not a number}
    extra_field {line 3: 4 fields, the header has 3$}
} {
    expect_error reader_$name $reason [list read_wave [file join [case_folder reader] $name.txt]]
}
expect_error reader_window_start {starts at .* after the window start} \
    [list read_wave [file join [case_folder pushing_rising] push_lo.txt] {} {-1e-9 4e-9}]

# LIBRARY
set sine_time {}
set sine {}
for {set i 0} {$i <= 4000} {incr i} {
    set t [expr {$i * 1e-12 + ($i % 2 ? 0.3e-12 : 0)}]
    lappend sine_time $t
    lappend sine [expr {sin(2 * acos(-1) * 1e9 * $t)}]
}
expect_true crossings_edges {
    set problem ""
    foreach {sense expected} {rising {1e-9 2e-9 3e-9} falling {0.5e-9 1.5e-9 2.5e-9 3.5e-9}} {
        set found [crossings $sine_time $sine 0.2e-9 3.9e-9 $sense]
        if {[llength $found] != [llength $expected]} {
            set problem "$sense: [llength $found] crossings, expected [llength $expected]"
            break
        }
        foreach a $found b $expected {
            if {abs($a - $b) > 1e-15} {
                set problem "$sense crossing at $a, expected $b"
            }
        }
    }
    set problem
}
expect_error frequency_too_few {3 rising crossings between 0.2 and 3.9 ns, at least 4} {
    frequency $sine_time $sine 0.2e-9 3.9e-9
}
expect_true worst_both_orders {
    set problem ""
    foreach {helper values expected} {
        least {first 1.0 second 2.0} {first 1.0}
        least {first 2.0 second 1.0} {second 1.0}
        largest {first 1.0 second 2.0} {second 2.0}
        largest {first 2.0 second 1.0} {first 2.0}
    } {
        if {[$helper $values] ne $expected} {
            set problem "$helper {$values} gives [$helper $values], expected $expected"
        }
    }
    set problem
}

# SUMMARY
# A listed miss whose case no longer runs fails, so the list cannot outlive its cases.
dict for {name pattern} $known_misses {
    if {![dict exists $reported $name]} {
        puts "FAIL $name: listed in tests/known_misses.txt but no such case ran"
        lappend failed $name
        lappend unexpected $name
    }
}
file delete -force $scratch
set listed [expr {[llength $failed] - [llength $unexpected]}]
if {$listed} {
    puts "$listed of the failures are known misses listed in tests/known_misses.txt"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unexpected] > 0}]
