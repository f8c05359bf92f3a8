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

# Time stamps in whole picoseconds from start to stop. Each step is one of the given steps at
# random, the bench's own step or shorter, so the record is never evenly spaced. Whole
# picoseconds make a tone of a whole-picosecond period repeat its values exactly, which is
# what lets gzip shrink the records.
proc grid {start stop steps} {
    set stamps [list $start]
    set k $start
    while 1 {
        incr k [lindex $steps [expr {int([random] * [llength $steps])}]]
        if {$k >= $stop} {
            break
        }
        lappend stamps $k
    }
    lappend stamps $stop
    return $stamps
}

# One grid serves every record of a testbench, so records that hold the same waveform are the
# same file and can be linked.
proc shared_grid {name start stop steps} {
    global grids
    if {![info exists grids($name)]} {
        set grids($name) [grid $start $stop $steps]
    }
    return $grids($name)
}

# RECORDS

# Exactly the picosecond stamp, in as few digits as that takes
proc stamp {k} {
    if {$k == 0} {
        return 0
    }
    format %.[string length $k]g [expr {$k * 1e-12}]
}

# A signal is a command prefix that takes the stamp in picoseconds last and returns a dict of
# column values. Voltages are written to 0.1 mV unless told otherwise, currents to five digits.
proc record {columns stamps signal {volts %.4f}} {
    set lines [list [join [concat time $columns] " "]]
    foreach k $stamps {
        set values [{*}$signal $k]
        set row [list [stamp $k]]
        foreach name $columns {
            lappend row [format [expr {[string match i(* $name] ? "%.4e" : $volts}] [dict get $values $name]]
        }
        lappend lines [join $row " "]
    }
    return [join $lines \n]\n
}

# Records are stored gzipped with an empty header (no name, time 0), so that the same record
# gives the same bytes. A record already written for another case is linked to, not written
# again. The reader's small malformed files stay plain.
proc write {folder file text {packed 1}} {
    global cases written
    file mkdir [file join $cases $folder]
    if {$packed && [string match *.txt $file]} {
        set text [zlib gzip $text -level 9 -header {os 3}]
        append file .gz
    }
    set path [file join $cases $folder $file]
    file delete $path
    set key [zlib crc32 $text]:[string length $text]
    if {[info exists written($key)] && [dict exists $written($key) $text]} {
        exec ln -s [file join .. {*}[lrange [file split [dict get $written($key) $text]] end-1 end]] $path
        return
    }
    dict set written($key) $text $path
    set handle [open $path wb]
    puts -nonewline $handle $text
    close $handle
}

# Every voltage at 0.6 V and every current at 1 mA from the supply
proc flat_record {columns stamps} {
    record $columns $stamps flat_signal
}

proc flat_signal {k} {
    global flat_columns
    set values {}
    foreach name $flat_columns {
        dict set values $name [expr {[string match i(* $name] ? -1e-3 : 0.6}]
    }
    return $values
}

# Tank nodes around a 0.6 V common mode, the plus node optionally offset.
proc tank {theta plus_vpp minus_vpp {offset 0}} {
    dict create v(xvco.tp) [expr {0.6 + $offset + 0.5 * $plus_vpp * sin($theta)}] \
        v(xvco.tn) [expr {0.6 - 0.5 * $minus_vpp * sin($theta)}]
}

# TANK PHASE
# Periods and reference times in picoseconds. The phase is taken modulo the period, so a
# whole-picosecond period gives bit-identical values in every cycle.
proc tone {period reference k} {
    global pi
    expr {2 * $pi * fmod($k - $reference, $period) / $period}
}

# Frequency rising linearly from 1/period at the reference time
proc chirp {period mhz_per_ns reference k} {
    global pi
    set u [expr {($k - $reference) * 1e-12}]
    expr {2 * $pi * ($u / ($period * 1e-12) + 0.5 * $mhz_per_ns * 1e15 * $u * $u)}
}

# AC-COUPLED NODES
# Each node carries a 0.4 V sine in phase with the tank about its bias node, plus its offset.
# An offset is a constant, or {decay A TAU T} for A exp(-(t - T) / TAU) with T in picoseconds.
source [file join $root meas settling.tcl]
set bias_levels {
    v(xvco.xcore.bias_n) 0.75 v(xvco.xcore.bias_p) 0.45 0 0.0
    v(xvco.xbank.plate_bias0) 0.55 v(xvco.xbank.plate_bias1) 0.65 v(xvco.ct) 0.62
}
set gate_columns [bias_columns $bias_pairs]

proc offset {spec k} {
    if {[llength $spec] == 1} {
        return $spec
    }
    lassign $spec kind amplitude tau reference
    expr {$amplitude * exp(-($k - $reference) * 1e-12 / $tau)}
}

proc gates {theta offsets k} {
    global bias_pairs bias_levels
    set values {}
    foreach {gate bias} $bias_pairs {
        set level [dict get $bias_levels $bias]
        set shift [expr {[dict exists $offsets $gate] ? [offset [dict get $offsets $gate] $k] : 0.0}]
        dict set values $gate [expr {$level + $shift + 0.4 * sin($theta)}]
        if {$bias ne "0"} {
            dict set values $bias $level
        }
    }
    return $values
}

# BAD INPUTS

# Broken variants of one file, the rest of the folder left intact. The reader rejects each of
# them before a value is used, so they are cut from a short flat record on the testbench's step
# that runs from start, at or before the script's window, to cut, inside it. The garbled variant
# spoils a time stamp in the middle and the column variant leaves out the column dropped.
proc broken_variants {bench files file columns dropped start cut steps {variants {}}} {
    global cases flat_columns
    set flat_columns $columns
    set stamps [grid $start $cut $steps]
    set good [flat_record $columns $stamps]
    set short_text [flat_record [lsearch -all -inline -not -exact $columns $dropped] $stamps]
    if {$variants eq {}} {
        set variants {truncated_row truncated_window empty garbled missing_file missing_column}
    }
    foreach variant $variants {
        set folder ${bench}_$variant
        file delete -force [file join $cases $folder]
        foreach {name text} $files {
            if {$name ne $file} {
                write $folder $name $text
            }
        }
    }

    set lines [split [string trimright $good \n] \n]
    set last [lindex $lines end]

    foreach variant $variants {
        set folder ${bench}_$variant
        switch $variant {
            truncated_row {
                set short [string range $last 0 [expr {[string length $last] / 2 - 1}]]
                write $folder $file [join [lreplace $lines end end $short] \n]
            }
            truncated_window {
                write $folder $file $good
            }
            empty {
                write $folder $file ""
            }
            garbled {
                set middle [expr {[llength $lines] / 2}]
                set row [lindex $lines $middle]
                set row [lreplace $row 0 0 [lindex $row 0]x]
                write $folder $file [join [lreplace $lines $middle $middle [join $row " "]] \n]\n
            }
            missing_file {
                # git keeps no empty folder, so a one-file bench keeps this note in place of its file
                write $folder MISSING "$file is left out on purpose: this case checks that its absence fails.\n"
            }
            missing_column {
                write $folder $file $short_text
            }
        }
    }
}

# The model folder holds hand-written parameter files, so it stays
file mkdir $cases
foreach entry [glob -nocomplain -directory $cases *] {
    if {[file tail $entry] ne "model"} {
        file delete -force $entry
    }
}

# FREQUENCY TESTBENCHES
# Output, bands and pushing step at 2 ps at most, stop at 60 ns and read the last 8 ns. The
# records start 10 ps before the window, so its first crossing has a sample on either side.
set frequency_steps {2 2 2 1}
proc frequency_grid {} {
    global frequency_steps
    shared_grid frequency 51990 60000 $frequency_steps
}

# OUTPUT
# Tank at 1 Vpp differential, divider swing and buffer current per file.
# The buffer ripple follows the tank phase, so a window that cuts a cycle biases a plain mean.
set output_columns [concat {v(xvco.tp) v(xvco.tn) v(outp) v(outn) i(vddo)} $gate_columns]
proc output_signal {period offset divider_vpp sign buffer_ma gate_offsets k} {
    set theta [tone $period 52100 $k]
    set divider [tank [expr {$theta + 0.7}] [expr {0.5 * $divider_vpp}] [expr {0.5 * $divider_vpp}]]
    dict merge [tank $theta 0.5 0.5 $offset] [gates $theta $gate_offsets $k] [dict create \
        v(outp) [dict get $divider v(xvco.tp)] \
        v(outn) [dict get $divider v(xvco.tn)] \
        i(vddo) [expr {$sign * 1e-3 * $buffer_ma * (1 + 0.5 * sin($theta))}]]
}

proc output_record {period divider_vpp buffer_ma {offset 0} {sign -1} {gate_offsets {}}} {
    global output_columns
    set signal [list output_signal $period $offset $divider_vpp $sign $buffer_ma $gate_offsets]
    record $output_columns [frequency_grid] $signal
}

# Only output_tones sets the three frequencies apart. The others keep 5 GHz in every file, so
# that a file they share is linked rather than written again. The high tone is off the
# picosecond grid, because the window must hold 39.5 of its cycles.
set high_period [expr {1000 / 4.9375}]
foreach {folder settings} [list \
    output_tones [list mid {195 0.400 1.0} low {400 0.300 0.8} high [list $high_period 0.500 1.2 0.2]] \
    output_swing_mid {mid {200 0.250 1.4} low {200 0.400 1.0} high {200 0.450 0.9}} \
    output_swing_high {mid {200 0.400 1.0} low {200 0.450 1.3} high {200 0.220 0.9}} \
    output_sinking {mid {200 0.400 1.0} low {200 0.400 1.0 0 1} high {200 0.400 1.0}} \
    output_unsettled {mid {200 0.400 1.0} low {200 0.400 1.0} high {200 0.400 1.0 0 -1 {v(xvco.xcore.gate_n1) 0.0025}}} \
] {
    dict for {setting arguments} $settings {
        write $folder out_$setting.txt [output_record {*}$arguments]
    }
}

set files {}
foreach setting {mid low high} {
    lappend files out_$setting.txt [output_record 200 0.400 1.0]
}
broken_variants output $files out_mid.txt $output_columns i(vddo) 51990 53000 $frequency_steps

# STARTUP
# A 5 GHz differential sine under an envelope, plus node at 0.6 V + X/2 and minus node at 0.6 V - X/2.
# The startup testbench steps at 5 ps at most and reads the whole record, from the edge at 0.
# Its envelope needs no more than 1 mV, and the long record is the largest of the cases. The
# small swing is written to 0.1 mV, since 1 mV steps read its 50 mVpp 3% low.
set startup_steps {5 5 5 4}
set startup_columns {v(xvco.tp) v(xvco.tn) v(vdd_source)}
proc startup_signal {envelope k} {
    set x [expr {[{*}$envelope [expr {$k * 1e-12}]] * sin([tone 200 0 $k])}]
    dict create v(xvco.tp) [expr {0.6 + 0.5 * $x}] v(xvco.tn) [expr {0.6 - 0.5 * $x}] \
        v(vdd_source) [supply_ramp 0 $k]
}

# The testbench's 100 ps supply edge from 0 to 1.2 V, starting at edge (ps)
proc supply_ramp {edge k} {
    expr {1.2 * min(1.0, max(0.0, ($k - $edge) / 100.0))}
}

proc startup_record {envelope {volts %.3f}} {
    global startup_columns
    record $startup_columns [startup_grid] [list startup_signal $envelope] $volts
}

proc startup_grid {} {
    global startup_steps
    shared_grid startup 0 300000 $startup_steps
}

set rising {{tau t} {expr {0.9 * (1 - exp(-$t / $tau))}}}
set squegging {t {expr {0.9 * (1 + 0.05 * sin(2 * acos(-1) * $t / 17e-9))}}}
set seed_decay {t {expr {1e-3 * exp(-$t / 6e-9)}}}
set flat {t {expr {0.0}}}
set small {t {expr {0.025 * (1 - exp(-$t / 20e-9))}}}
foreach {folder envelope volts} [list \
    startup_slow [list apply $rising 43e-9] %.3f \
    startup_fast [list apply $rising 2e-9] %.3f \
    startup_squegging [list apply $squegging] %.3f \
    startup_seed [list apply $seed_decay] %.3f \
    startup_flat [list apply $flat] %.3f \
    startup_small [list apply $small] %.4f \
] {
    write $folder startup.txt [startup_record $envelope $volts]
}

# A supply edge at 20 ns: the tank rests at 0 V until the edge, then grows as in startup_slow
# from the edge, with its common mode at 0.6 V.
proc late_signal {edge k} {
    if {$k < $edge} {
        return [dict create v(xvco.tp) 0.0 v(xvco.tn) 0.0 v(vdd_source) 0.0]
    }
    set x [expr {0.9 * (1 - exp(-($k - $edge) * 1e-12 / 43e-9)) * sin([tone 200 $edge $k])}]
    dict create v(xvco.tp) [expr {0.6 + 0.5 * $x}] v(xvco.tn) [expr {0.6 - 0.5 * $x}] \
        v(vdd_source) [supply_ramp $edge $k]
}
write startup_late_edge startup.txt [record $startup_columns [startup_grid] {late_signal 20000} %.3f]

# A supply that is up from the first sample has no edge to time the start-up from
proc early_signal {k} {
    dict merge [startup_signal {apply {t {expr {0.9 * (1 - exp(-$t / 43e-9))}}}} $k] \
        [dict create v(xvco.tp) 0.6 v(xvco.tn) 0.6 v(vdd_source) 1.2]
}
write startup_no_edge startup.txt [record $startup_columns [startup_grid] early_signal %.3f]

broken_variants startup [list startup.txt [startup_record [list apply $rising 43e-9]]] startup.txt \
    $startup_columns v(xvco.tn) 0 2000 $startup_steps

# BANDS
# Options: phase (a command prefix, a tone by default), vpp on each tank node, gate offsets, columns.
# Band edges are given as periods in picoseconds.
set band_columns [concat {v(xvco.tp) v(xvco.tn)} $gate_columns]
proc band_signal {phase vpp offsets k} {
    set theta [{*}$phase $k]
    dict merge [tank $theta $vpp $vpp] [gates $theta $offsets $k]
}

proc band_record {period {options {}}} {
    global band_columns
    set settings [dict merge [list phase [list tone $period 52050] vpp 0.6 offsets {} columns $band_columns] $options]
    dict with settings {
        record $columns [frequency_grid] [list band_signal $phase $vpp $offsets]
    }
}

# Options for one file of the folder go in a dict under its name, c1_lo and so on.
proc band_files {edges {special {}}} {
    set files {}
    foreach code {0 1 2 3} {low high} $edges {
        foreach end {lo hi} period [list $low $high] {
            set name c${code}_$end
            set options [expr {[dict exists $special $name] ? [dict get $special $name] : {}}]
            lappend files band_$name.txt [band_record $period $options]
        }
    }
    return $files
}

# The drifting plate decays with the 6.4 ns of an LSB plate's bias resistor from 5 mV at 52.05 ns.
set example {212 202 206 196 200 190 194 186}
foreach {folder edges special} [list \
    bands_example $example {} \
    bands_least_first {212 202 204 192 200 190 194 186} {} \
    bands_least_last {216 204 208 196 200 190 192 184} {} \
    bands_out_of_order {206 196 212 202 200 190 194 186} {} \
    bands_not_rising {212 202 206 196 190 200 194 186} {} \
    bands_unsettled $example {c2_hi {offsets {v(xvco.xcore.gate_p2) 0.005}}} \
    bands_chirp $example {c1_lo {phase {chirp 206 0.5 56000}}} \
    bands_missing_bias $example [list c3_lo [list columns [lsearch -all -inline -not -exact $band_columns v(xvco.xcore.bias_p)]]] \
    bands_drifting_plate $example {c1_lo {offsets {v(xvco.xbank.cell0_n) {decay 0.005 6.4e-9 52050}}}} \
] {
    foreach {file text} [band_files $edges $special] {
        write $folder $file $text
    }
}

set files [band_files $example]
broken_variants bands $files band_c0_lo.txt $band_columns v(xvco.tn) 51990 53000 $frequency_steps

# STEADY
# Single-ended swings set apart so the imbalance is known, core ripple following the tank.
# The steady testbench steps at 2 ps at most and reads its last 5 ns, from 45 to 50 ns.
set steady_columns [concat {v(xvco.tp) v(xvco.tn) i(vdd)} $gate_columns]
set steady_reference 45070 ;# first rising crossing in the window, ps
proc steady_signal {plus_vpp minus_vpp sign core_ma offsets k} {
    global steady_reference
    set theta [tone 200 $steady_reference $k]
    dict set values i(vdd) [expr {$sign * 1e-3 * $core_ma * (1 + 0.5 * sin($theta))}]
    dict merge [tank $theta $plus_vpp $minus_vpp] [gates $theta $offsets $k] $values
}

proc steady_record {plus_vpp minus_vpp core_ma {sign -1} {offsets {}} {columns {}}} {
    global steady_columns
    if {$columns eq {}} {
        set columns $steady_columns
    }
    record $columns [steady_grid] [list steady_signal $plus_vpp $minus_vpp $sign $core_ma $offsets]
}

proc steady_grid {} {
    global frequency_steps
    shared_grid steady 44990 50000 $frequency_steps
}

# The drifting nodes decay from 4 mV at the first rising crossing in the window, the plate with
# the 7.8 ns of its bias resistor at slow_hot and the varactor gate with the 11 ns of its own.
foreach {folder settings} [list \
    steady_first_worse {c0_lo {0.6 0.5 2.5} c3_hi {0.7 0.7 2.0}} \
    steady_second_worse {c0_lo {0.7 0.7 2.0} c3_hi {0.5 0.6 2.5}} \
    steady_sinking {c0_lo {0.7 0.7 2.0} c3_hi {0.7 0.7 2.0 1}} \
    steady_drifting_plate [list c0_lo {0.7 0.7 2.0} c3_hi \
        [list 0.7 0.7 2.0 -1 [list v(xvco.xbank.cell2_p) [list decay 0.004 7.8e-9 $steady_reference]]]] \
    steady_drifting_varactor [list c0_lo \
        [list 0.7 0.7 2.0 -1 [list v(xvco.xvaractor.gate_n) [list decay -0.004 11e-9 $steady_reference]]] \
        c3_hi {0.7 0.7 2.0}] \
    steady_unsettled {c0_lo {0.7 0.7 2.0 -1 {v(xvco.xcore.gate_p1) 0.003}} c3_hi {0.7 0.7 2.0}} \
    steady_missing_plate_bias [list c0_lo {0.7 0.7 2.0} c3_hi [list 0.7 0.7 2.0 -1 {} \
        [lsearch -all -inline -not -exact $steady_columns v(xvco.xbank.plate_bias1)]]] \
] {
    dict for {setting arguments} $settings {
        write $folder steady_$setting.txt [steady_record {*}$arguments]
    }
}

set files [list steady_c0_lo.txt [steady_record 0.7 0.7 2.0] steady_c3_hi.txt [steady_record 0.7 0.7 2.0]]
foreach {file text} $files {
    write steady_settled $file $text
}
broken_variants steady $files steady_c0_lo.txt $steady_columns i(vdd) 44990 46000 $frequency_steps

# PUSHING
# Tank swings of 1.2 and 1.4 Vpp differential at the low and high supply. The fractional case
# holds 37.38 cycles in the window from a rising crossing at its start, where a plain mean of the
# 0.4 V gate sine reads 3 mV. The two settle cases swap the same pair of records.
set push_low {200 {}}
set push_high {198 {vpp 0.7}}
set settle_low {200 {offsets {v(xvco.xcore.gate_n2) 0.0015}}}
set settle_high {200 {offsets {v(xvco.xcore.gate_p1) -0.001}}}
foreach {folder low high} [list \
    pushing_rising $push_low $push_high \
    pushing_swapped $push_high $push_low \
    pushing_fractional {214 {phase {tone 214 52000}}} {212 {}} \
    pushing_unsettled_ground $push_low {198 {vpp 0.7 offsets {v(xvco.xvaractor.gate_n) -0.003}}} \
    pushing_settle_first_worse $settle_low $settle_high \
    pushing_settle_second_worse $settle_high $settle_low \
    pushing_slow_chirp {200 {phase {chirp 200 0.05 56000}}} $push_high \
] {
    write $folder push_lo.txt [band_record {*}$low]
    write $folder push_hi.txt [band_record {*}$high]
}

set files [list push_lo.txt [band_record {*}$push_low] push_hi.txt [band_record {*}$push_high]]
broken_variants pushing $files push_lo.txt $band_columns v(xvco.tn) 51990 53000 $frequency_steps

# STRESS
# The columns come from the device table of meas/stress.tcl. The tank runs at 5 GHz from 0 and
# pauses at a zero crossing while a node is held at a stress level, so that every peak there is
# an exact difference of two held levels. Elsewhere the largest pair is 1.2 V in the bank (an
# inverter input on VDD against its grounded source), 1.15 V in the core and 0.95 V in the buffer.
set handle [open [file join $root meas stress.tcl]]
set text [read $handle]
close $handle
if {![regexp {\nset devices \{\n(.*?)\n\}\n} $text -> devices]} {
    error "meas/stress.tcl: no device table"
}
set stress_columns {}
foreach {group device drain gate source body} [lrange $devices 6 end] {
    foreach node [list $drain $gate $source $body] {
        if {$node ne "0" && $node ni $stress_columns} {
            lappend stress_columns $node
        }
    }
}

# Level and sine amplitude of every node
set stress_levels {
    v(vdd_pin) {1.2 0} v(b0) {1.2 0} v(b1) {1.2 0}
    v(xvco.tp) {0.6 0.4} v(xvco.tn) {0.6 -0.4} v(xvco.ct) {0.6 0}
    v(xvco.xcore.gate_n1) {0.75 -0.4} v(xvco.xcore.gate_n2) {0.75 0.4}
    v(xvco.xcore.gate_p1) {0.45 -0.4} v(xvco.xcore.gate_p2) {0.45 0.4}
    v(xvco.xcore.sn) {0.1 0} v(xvco.xcore.sp) {1.1 0}
    v(xvco.xcore.bias_n) {0.75 0} v(xvco.xcore.bias_p) {0.45 0}
    v(xvco.xbank.cell0_p) {0.6 0.3} v(xvco.xbank.cell0_n) {0.6 -0.3}
    v(xvco.xbank.cell1_p) {0.6 0.3} v(xvco.xbank.cell1_n) {0.6 -0.3}
    v(xvco.xbank.cell2_p) {0.6 0.3} v(xvco.xbank.cell2_n) {0.6 -0.3}
    v(xvco.xbank.gate0) {0 0} v(xvco.xbank.gate1) {0 0}
    v(xvco.xbank.bit0) {1.2 0} v(xvco.xbank.bit1) {1.2 0}
    v(xvco.xbank.plate_bias0) {0.6 0} v(xvco.xbank.plate_bias1) {0.6 0}
    v(outp) {0.9 0.2} v(outn) {0.9 -0.2} v(xvco.xbuffer.sp) {0.05 0} v(xvco.xbuffer.sn) {0.05 0}
    v(xvco.xbuffer.gate_p) {0.6 -0.35} v(xvco.xbuffer.gate_n) {0.6 0.35}
}
set stress_holds {300 330 630 660} ;# paused intervals in ps, each starting at a zero crossing

proc stress_signal {held k} {
    global stress_levels stress_holds
    set paused 0
    set hold -1
    foreach {start end} $stress_holds {
        if {$k >= $end} {
            incr paused [expr {$end - $start}]
        } elseif {$k >= $start} {
            incr paused [expr {$k - $start}]
            set hold $start
        }
    }
    set theta [tone 200 $paused $k]
    set values {}
    dict for {node setting} $stress_levels {
        lassign $setting level amplitude
        dict set values $node [expr {$level + $amplitude * sin($theta)}]
    }
    if {$hold >= 0 && [dict exists $held $hold]} {
        set values [dict merge $values [dict get $held $hold]]
    }
    return $values
}

proc stress_record {held {columns {}}} {
    global stress_columns
    if {$columns eq {}} {
        set columns $stress_columns
    }
    record $columns [stress_grid] [list stress_signal $held]
}

proc stress_grid {} {
    global frequency_steps
    shared_grid stress 0 1000 $frequency_steps
}

foreach {folder held} {
    stress_healthy {}
    stress_core_exceeds {300 {v(xvco.xcore.gate_n1) -0.85}}
    stress_bank_drain {630 {v(xvco.xbank.cell1_p) 1.45}}
    stress_body_only {300 {v(xvco.xcore.gate_p2) -0.2}}
    stress_worst_first {300 {v(xvco.xcore.gate_n1) -0.85} 630 {v(xvco.xcore.gate_p2) -0.18}}
    stress_worst_last {300 {v(xvco.xcore.gate_n1) -0.78} 630 {v(xvco.xcore.gate_p2) -0.25}}
} {
    write $folder stress.txt [stress_record $held]
}

broken_variants stress [list stress.txt [stress_record {}]] stress.txt $stress_columns v(xvco.xbank.gate1) \
    0 500 $frequency_steps {truncated_row empty garbled missing_file missing_column}

# READER
write reader header_only.txt "time v(xvco.tp) v(xvco.tn)\n" 0
write reader time_repeats.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 0.61 0.59\n1e-12 0.62 0.58\n" 0
write reader not_a_number.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 nan 0.59\n" 0
write reader extra_field.txt "time v(xvco.tp) v(xvco.tn)\n0 0.6 0.6\n1e-12 0.61 0.59 0.5\n2e-12 0.62 0.58\n" 0

# README
set handle [open [file join $cases README] w]
puts -nonewline $handle "Written by tests/gen_cases.tcl, except the model folder.

The folders hold known-answer records for the measurement scripts, one folder for each case,
and tests/run_tests.tcl runs the scripts on them. Each record is a synthetic waveform in the
ngspice wrdata format, with the columns that its script reads and no others, and covers only
what the script reads:

| Testbench | Record | Step |
|---|---|---|
| output, bands, pushing | 51.99 to 60 ns | 1 or 2 ps |
| steady | 44.99 to 50 ns | 1 or 2 ps |
| startup | 0 to 300 ns | 4 or 5 ps |
| stress | 0 to 1 ns | 1 or 2 ps |

The steps are drawn at random and never longer than the testbench's own, so a record is as
fine as the simulator's and never evenly spaced. Time stamps fall on whole picoseconds,
voltages are written to 0.1 mV (1 mV in the start-up records) and currents to five digits. A tone of a whole-picosecond
period repeats its values exactly, which keeps the records small once compressed.

Records are stored gzipped (NAME.txt.gz) with an empty header, so that writing them again gives
the same bytes, and tests/run_tests.tcl inflates each folder into a temporary copy before a
script reads it. A record that two cases share is written once and linked from the other
folder. The broken records (truncated, garbled, missing a column) are short, since the reader
rejects them before any value is used. The reader folder holds small malformed files that only
the reader is tested on.

The model folder is not generated: its parameter and point files are written by hand for tests/model/run_tests.tcl.

Run `tclsh tests/gen_cases.tcl` to write the generated folders again after a change to the
generator. It leaves the model folder as it is.
"
close $handle
