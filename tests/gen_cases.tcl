set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# RANDOM STEPS

# A fixed generator keeps the committed cases identical from run to run.
set seed 1
proc random {} {
    global seed
    set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
    expr {$seed / 2147483648.0}
}

# Time stamps from 0 to stop, coarse before fine_from and fine after, each step jittered by 40%.
proc grid {stop fine_from fine coarse} {
    set stamps [list 0]
    set t 0.0
    while 1 {
        set step [expr {$t < $fine_from ? $coarse : $fine}]
        set t [expr {$t + $step * (0.6 + 0.8 * [random])}]
        if {$t >= $stop - 0.3 * $fine} {
            break
        }
        set stamp [format %.6g $t]
        if {$stamp > [lindex $stamps end]} {
            lappend stamps $stamp
        }
    }
    lappend stamps [format %.6g $stop]
    return $stamps
}

# RECORDS

# A signal is a command prefix that takes the time last and returns a dict of column values.
# Values are computed at the printed time stamp, so the file holds an exact sample of the waveform.
proc record {columns stamps signal} {
    set lines [list [join [concat time $columns] " "]]
    foreach stamp $stamps {
        set values [{*}$signal [expr {double($stamp)}]]
        set row [list $stamp]
        foreach name $columns {
            lappend row [format [expr {[string match i(* $name] ? "%.4e" : "%.5f"}] [dict get $values $name]]
        }
        lappend lines [join $row " "]
    }
    return [join $lines \n]\n
}

proc write {folder file text} {
    global cases
    file mkdir [file join $cases $folder]
    set handle [open [file join $cases $folder $file] w]
    puts -nonewline $handle $text
    close $handle
}

# Tank nodes around a 0.6 V common mode, the plus node optionally offset.
proc tank {theta plus_vpp minus_vpp {offset 0}} {
    dict create v(xvco.tp) [expr {0.6 + $offset + 0.5 * $plus_vpp * sin($theta)}] \
        v(xvco.tn) [expr {0.6 - 0.5 * $minus_vpp * sin($theta)}]
}

# TANK PHASE
proc tone {ghz reference t} {
    global pi
    expr {2 * $pi * $ghz * 1e9 * ($t - $reference)}
}

# Frequency rising linearly through ghz at the reference time.
proc chirp {ghz mhz_per_ns reference t} {
    global pi
    set u [expr {$t - $reference}]
    expr {2 * $pi * ($ghz * 1e9 * $u + 0.5 * $mhz_per_ns * 1e15 * $u * $u)}
}

# AC-COUPLED GATES
# Each gate carries a 0.4 V sine in phase with the tank about its bias node, plus its offset.
source [file join $root meas settling.tcl]
set bias_levels {v(xvco.xcore.bias_n) 0.75 v(xvco.xcore.bias_p) 0.45 0 0.0}
set gate_columns [bias_columns $bias_pairs]

proc gates {theta offsets} {
    global bias_pairs bias_levels
    set values {}
    foreach {gate bias} $bias_pairs {
        set level [dict get $bias_levels $bias]
        set offset [expr {[dict exists $offsets $gate] ? [dict get $offsets $gate] : 0.0}]
        dict set values $gate [expr {$level + $offset + 0.4 * sin($theta)}]
        if {$bias ne "0"} {
            dict set values $bias $level
        }
    }
    return $values
}

# BAD INPUTS

# Six broken variants of one file, the rest of the folder left intact.
proc broken_variants {bench files file good short_text stop} {
    global cases
    foreach variant {truncated_row truncated_window empty garbled missing_file missing_column} {
        set folder ${bench}_$variant
        file delete -force [file join $cases $folder]
        foreach {name text} $files {
            write $folder $name $text
        }
    }

    set lines [split [string trimright $good \n] \n]
    set last [lindex $lines end]
    set cut [string range $last 0 [expr {[string length $last] / 2 - 1}]]
    write ${bench}_truncated_row $file [join [lreplace $lines end end $cut] \n]

    set kept {}
    foreach line $lines {
        set time [lindex $line 0]
        if {[string is double -strict $time] && $time > $stop / 2} {
            break
        }
        lappend kept $line
    }
    write ${bench}_truncated_window $file [join $kept \n]\n

    write ${bench}_empty $file ""

    set nearest 1
    set distance Inf
    for {set i 1} {$i < [llength $lines]} {incr i} {
        set gap [expr {abs([lindex $lines $i 0] - 1.2e-9)}]
        if {$gap < $distance} {
            set distance $gap
            set nearest $i
        }
    }
    set row [lreplace [lindex $lines $nearest] 0 0 1.2e-9x]
    write ${bench}_garbled $file [join [lreplace $lines $nearest $nearest [join $row " "]] \n]\n

    file delete [file join $cases ${bench}_missing_file $file]
    # git keeps no empty folder, so a one-file bench keeps this note in place of its file
    write ${bench}_missing_file MISSING "$file is left out on purpose: this case checks that its absence fails.\n"

    write ${bench}_missing_column $file $short_text
}

# The model folder holds hand-written parameter files, so it stays
file mkdir $cases
foreach entry [glob -nocomplain -directory $cases *] {
    if {[file tail $entry] ne "model"} {
        file delete -force $entry
    }
}

# FREQUENCY TESTBENCHES
# Output, bands and pushing stop at 60 ns and are measured over the last 8 ns, so the grid turns
# fine at 51.5 ns. The coarse part before it only holds the rows that the broken variants cut.
proc frequency_grid {fine} {
    grid 60e-9 51.5e-9 $fine 500e-12
}

# OUTPUT
# Tank at 1 Vpp differential, divider swing and buffer current per file.
# The buffer ripple follows the tank phase, so a window that cuts a cycle biases a plain mean.
set output_columns [concat {v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vddo)} $gate_columns]
proc output_signal {ghz offset divider_vpp sign buffer_ma gate_offsets t} {
    set theta [tone $ghz 52.1e-9 $t]
    set divider [tank [expr {$theta + 0.7}] [expr {0.5 * $divider_vpp}] [expr {0.5 * $divider_vpp}]]
    dict merge [tank $theta 0.5 0.5 $offset] [gates $theta $gate_offsets] [dict create \
        v(outp) [dict get $divider v(xvco.tp)] \
        v(outn) [dict get $divider v(xvco.tn)] \
        i(vddo) [expr {$sign * 1e-3 * $buffer_ma * (1 + 0.5 * sin($theta))}]]
}

proc output_record {ghz divider_vpp buffer_ma {offset 0} {sign -1} {gate_offsets {}} {columns {}}} {
    global output_columns
    if {$columns eq {}} {
        set columns $output_columns
    }
    set signal [list output_signal $ghz $offset $divider_vpp $sign $buffer_ma $gate_offsets]
    record $columns [frequency_grid 8e-12] $signal
}

foreach {folder settings} {
    output_tones {mid {5.123 0.400 1.0} low {2.5 0.300 0.8} high {4.9375 0.500 1.2 0.2}}
    output_swing_mid {mid {5.0 0.250 1.4} low {4.8 0.400 1.0} high {5.2 0.450 0.9}}
    output_swing_high {mid {5.0 0.400 1.0} low {4.8 0.450 1.3} high {5.2 0.220 0.9}}
    output_sinking {mid {5.0 0.400 1.0} low {4.8 0.400 1.0 0 1} high {5.2 0.400 1.0}}
    output_unsettled {mid {5.0 0.400 1.0} low {4.8 0.400 1.0} high {5.2 0.400 1.0 0 -1 {v(xvco.xcore.gate_n1) 0.0025}}}
} {
    dict for {setting arguments} $settings {
        write $folder out_$setting.txt [output_record {*}$arguments]
    }
}

set files {}
foreach {setting arguments} {mid {5.0 0.400 1.0} low {4.8 0.400 1.0} high {5.2 0.400 1.0}} {
    lappend files out_$setting.txt [output_record {*}$arguments]
}
broken_variants output $files out_mid.txt [lindex $files 1] \
    [output_record 5.0 0.400 1.0 0 -1 {} [lsearch -all -inline -not -exact $output_columns i(vddo)]] 60e-9

# STARTUP
# A 5 GHz differential sine under an envelope, plus node at 0.6 V + X/2 and minus node at 0.6 V - X/2.
proc startup_signal {envelope t} {
    global pi
    set x [expr {[{*}$envelope $t] * sin(2 * $pi * 5e9 * $t)}]
    dict create v(xvco.tp) [expr {0.6 + 0.5 * $x}] v(xvco.tn) [expr {0.6 - 0.5 * $x}]
}

proc startup_record {envelope {columns {v(xvco.tp) v(xvco.tn)}}} {
    record $columns [grid 300e-9 0 50e-12 50e-12] [list startup_signal $envelope]
}

set rising {{tau t} {expr {0.9 * (1 - exp(-$t / $tau))}}}
set squegging {t {expr {0.9 * (1 + 0.05 * sin(2 * acos(-1) * $t / 17e-9))}}}
set seed_decay {t {expr {1e-3 * exp(-$t / 6e-9)}}}
set flat {t {expr {0.0}}}
set small {t {expr {0.025 * (1 - exp(-$t / 20e-9))}}}
foreach {folder envelope} [list \
    startup_slow [list apply $rising 43e-9] \
    startup_fast [list apply $rising 2e-9] \
    startup_squegging [list apply $squegging] \
    startup_seed [list apply $seed_decay] \
    startup_flat [list apply $flat] \
    startup_small [list apply $small] \
] {
    write $folder startup.txt [startup_record $envelope]
}

set good [startup_record [list apply $rising 43e-9]]
broken_variants startup [list startup.txt $good] startup.txt $good \
    [startup_record [list apply $rising 43e-9] {v(xvco.tp)}] 300e-9

# BANDS
# Options: phase (a command prefix, a tone by default), vpp on each tank node, gate offsets, columns.
set band_columns [concat {v(xvco.tp) v(xvco.tn)} $gate_columns]
proc band_signal {phase vpp offsets t} {
    set theta [{*}$phase $t]
    dict merge [tank $theta $vpp $vpp] [gates $theta $offsets]
}

proc band_record {ghz {options {}}} {
    global band_columns
    set settings [dict merge [list phase [list tone $ghz 52.05e-9] vpp 0.6 offsets {} columns $band_columns] $options]
    dict with settings {
        record $columns [frequency_grid 12e-12] [list band_signal $phase $vpp $offsets]
    }
}

# Options for one file of the folder go in a dict under its name, c1_lo and so on.
proc band_files {edges {special {}}} {
    set files {}
    foreach code {0 1 2 3} {low high} $edges {
        foreach end {lo hi} ghz [list $low $high] {
            set name c${code}_$end
            set options [expr {[dict exists $special $name] ? [dict get $special $name] : {}}]
            lappend files band_$name.txt [band_record $ghz $options]
        }
    }
    return $files
}

set example {4.70 4.95 4.85 5.10 5.00 5.25 5.15 5.40}
foreach {folder edges special} [list \
    bands_example $example {} \
    bands_least_first {4.70 4.95 4.90 5.20 5.05 5.30 5.20 5.50} {} \
    bands_least_last {4.60 4.90 4.80 5.05 4.925 5.225 5.175 5.425} {} \
    bands_out_of_order {4.85 5.10 4.70 4.95 5.00 5.25 5.15 5.40} {} \
    bands_not_rising {4.70 4.95 4.85 5.10 5.25 5.00 5.15 5.40} {} \
    bands_unsettled $example {c2_hi {offsets {v(xvco.xcore.gate_p2) 0.005}}} \
    bands_chirp $example {c1_lo {phase {chirp 4.85 0.5 56e-9}}} \
    bands_missing_bias $example [list c3_lo [list columns [lsearch -all -inline -not -exact $band_columns v(xvco.xcore.bias_p)]]] \
] {
    foreach {file text} [band_files $edges $special] {
        write $folder $file $text
    }
}

set files [band_files $example]
set short [list columns [lsearch -all -inline -not -exact $band_columns v(xvco.tn)]]
broken_variants bands $files band_c0_lo.txt [lindex $files 1] [band_record 4.70 $short] 60e-9

# STEADY
# Single-ended swings set apart so the imbalance is known, core ripple following the tank.
proc steady_signal {plus_vpp minus_vpp sign core_ma t} {
    set theta [tone 5.0 35.07e-9 $t]
    dict set values i(vdd) [expr {$sign * 1e-3 * $core_ma * (1 + 0.5 * sin($theta))}]
    dict merge [tank $theta $plus_vpp $minus_vpp] $values
}

proc steady_record {plus_vpp minus_vpp core_ma {sign -1} {columns {v(xvco.tp) v(xvco.tn) i(vdd)}}} {
    record $columns [grid 40e-9 34.5e-9 8e-12 100e-12] [list steady_signal $plus_vpp $minus_vpp $sign $core_ma]
}

foreach {folder settings} {
    steady_first_worse {c0_lo {0.6 0.5 2.5} c3_hi {0.7 0.7 2.0}}
    steady_second_worse {c0_lo {0.7 0.7 2.0} c3_hi {0.5 0.6 2.5}}
    steady_sinking {c0_lo {0.7 0.7 2.0} c3_hi {0.7 0.7 2.0 1}}
} {
    dict for {setting arguments} $settings {
        write $folder steady_$setting.txt [steady_record {*}$arguments]
    }
}

set files [list steady_c0_lo.txt [steady_record 0.7 0.7 2.0] steady_c3_hi.txt [steady_record 0.7 0.7 2.0]]
broken_variants steady $files steady_c0_lo.txt [lindex $files 1] [steady_record 0.7 0.7 2.0 -1 {v(xvco.tp) v(xvco.tn)}] 40e-9

# PUSHING
# Tank swings of 1.2 and 1.4 Vpp differential at the low and high supply.
# The fractional case holds 37.5 cycles in the window from a rising crossing at its start,
# where a plain mean of the 0.4 V gate sine reads 3.4 mV.
foreach {folder low high} {
    pushing_rising {5.000 {}} {5.020 {}}
    pushing_swapped {5.020 {}} {5.000 {}}
    pushing_fractional {4.6875 {phase {tone 4.6875 52e-9}}} {4.7 {}}
    pushing_unsettled_ground {5.000 {}} {5.020 {offsets {v(xvco.xvaractor.gate_n) -0.003}}}
    pushing_settle_first_worse {5.000 {offsets {v(xvco.xcore.gate_n2) 0.0015}}} {5.020 {offsets {v(xvco.xcore.gate_p1) -0.001}}}
    pushing_settle_second_worse {5.000 {offsets {v(xvco.xcore.gate_n2) 0.001}}} {5.020 {offsets {v(xvco.xcore.gate_p1) -0.0015}}}
    pushing_slow_chirp {5.000 {phase {chirp 5.0 0.05 56e-9}}} {5.020 {}}
} {
    write $folder push_lo.txt [band_record {*}$low]
    write $folder push_hi.txt [band_record [lindex $high 0] [dict merge {vpp 0.7} [lindex $high 1]]]
}

set files [list push_lo.txt [band_record 5.000] push_hi.txt [band_record 5.020 {vpp 0.7}]]
broken_variants pushing $files push_lo.txt [lindex $files 1] [band_record 5.000 $short] 60e-9

# READER
write reader header_only.txt "time v(xvco.tp) v(xvco.tn)\n"
write reader time_repeats.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 0.61 0.59\n1e-12 0.62 0.58\n"
write reader not_a_number.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 nan 0.59\n"
write reader extra_field.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 0.61 0.59 0.5\n2e-12 0.62 0.58\n"

# README
set handle [open [file join $cases README] w]
puts $handle "The folders here are generated by tests/gen_cases.tcl and read by tests/run_tests.tcl.
Each folder holds the files of one testbench in the ngspice wrdata format, synthetic sines on a jittered step.
The reader folder holds small malformed files that only the reader is tested on.
The model folder is not generated: its parameter and point files are written by hand for tests/model/run_tests.tcl.
Run `tclsh tests/gen_cases.tcl` to write them again after a change to the generator."
close $handle
