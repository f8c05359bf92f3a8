set seed 1e-3 ;# differential seed of the start-up runs, V
set pi [expr {acos(-1)}]

# Growth from the seed to 90% of the final swing, beyond tau ln(A/seed), for an envelope that
# limits as dA/dt = (A/tau)(1 - A^2/A_final^2). The model holds the same constant.
set limiting_taus [expr {0.5 * log(0.81 / 0.19)}]

# FITS
# Kept apart from the simulations so that tests/model/fit_test.tcl can call them on synthetic
# records

# Envelope time constant from a least-squares line through ln(swing) of the cycles that lie
# between ten times the seed and a tenth of the final swing
proc growth_tau {cycles seed final} {
    set points {}
    foreach cycle $cycles {
        lassign $cycle middle swing
        if {$swing >= 10 * $seed && $swing <= 0.1 * $final} {
            lappend points $middle [expr {log($swing)}]
        }
    }
    if {[llength $points] < 6} {
        error "[expr {[llength $points] / 2}] cycles of exponential growth, at least 3 are needed"
    }
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set rate [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$rate <= 0} {
        error "the envelope does not grow"
    }
    expr {1.0 / $rate}
}

# Slope of I = slope (VDD - knee) + a_per_vpp A between two running states a supply step apart
proc running_slope {per_vpp low_swing low_current high_swing high_current step} {
    set slope [expr {(($high_current - $low_current) - $per_vpp * ($high_swing - $low_swing)) / $step}]
    if {$slope <= 0} {
        error [format "running current %.4g A at the lower supply and %.4g A at the higher give a slope of %.4g A/V" \
            $low_current $high_current $slope]
    }
    return $slope
}

# Pairs' conductance G from 1/tau = (G R - 1) / (2 R C)
proc pair_conductance_fit {tau resistance capacitance} {
    expr {(2.0 * $resistance * $capacitance / $tau + 1.0) / $resistance}
}

# Delay before exponential growth, from a start-up's t90
proc startup_offset {t90 tau swing seed} {
    expr {$t90 - $tau * (log($swing / $seed) + $::limiting_taus)}
}

# Bias time constant from that delay. With the pairs' conductance rising as G (1 - exp(-t/tau_b)),
# the envelope lags pure growth at G by G R tau_b / (G R - 1) once t is well beyond tau_b.
proc bias_tau_fit {offset loop_gain} {
    if {$loop_gain <= 1.0} {
        error [format "loop gain %.4g does not exceed one" $loop_gain]
    }
    expr {$offset * ($loop_gain - 1.0) / $loop_gain}
}

# Change of G with the supply, scaled from the pairs' small-signal conductance at two supplies
proc conductance_per_volt {conductance low_supply low_pairs high_supply high_pairs} {
    if {$high_pairs <= 0} {
        error [format "pairs' conductance %.4g S at %.3f V is not positive" $high_pairs $high_supply]
    }
    expr {$conductance * ($high_pairs - $low_pairs) / ($high_pairs * ($high_supply - $low_supply))}
}

# The error over its tolerance, 20% of the transistors' delay or 3 ns, whichever is larger
proc startup_error_pct {model vco} {
    expr {100.0 * abs($model - $vco) / max(0.2 * $vco, 3e-9)}
}

# Supply at which a line through two (supply, loop gain) points reaches one
proc unity_supply {low_supply low_gain high_supply high_gain} {
    if {$high_gain <= 1.0} {
        error [format "loop gain %.4g at %.3f V does not exceed one" $high_gain $high_supply]
    }
    if {$high_gain <= $low_gain} {
        error [format "loop gain %.4g at %.3f V does not rise from %.4g at %.3f V" \
            $high_gain $high_supply $low_gain $low_supply]
    }
    expr {$high_supply - ($high_gain - 1.0) * ($high_supply - $low_supply) / ($high_gain - $low_gain)}
}

# Knee and swing term of I = slope (VDD - knee) + a_per_vpp A through two running states at one
# supply, with the slope from the DC sweep
proc current_fit {supply slope first_swing first_current second_swing second_current} {
    if {abs($second_swing - $first_swing) < 1e-3} {
        error "the two running swings differ by under 1 mV, so the current's swing term is not defined"
    }
    set per_vpp [expr {($second_current - $first_current) / ($second_swing - $first_swing)}]
    set knee [expr {$supply - ($first_current - $per_vpp * $first_swing) / $slope}]
    list $knee $per_vpp
}

proc interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set i [lsearch -bisect -real $xs $x]
    set xa [lindex $xs $i]
    set xb [lindex $xs $i+1]
    expr {[lindex $ys $i] + ([lindex $ys $i+1] - [lindex $ys $i]) * ($x - $xa) / ($xb - $xa)}
}

# Describing-function average of the C-V over the gate swing, as the model takes it
proc varactor_average {volts farads shares tuning amplitude} {
    set gate [expr {[interpolate $volts $shares $tuning] * $amplitude / 4}]
    set sum 0.0
    for {set k 0} {$k < 64} {incr k} {
        set theta [expr {2 * acos(-1) * ($k + 0.5) / 64}]
        set value [interpolate $volts $farads [expr {$tuning - $gate * cos($theta)}]]
        set sum [expr {$sum + 2 * pow(sin($theta), 2) * $value}]
    }
    expr {$sum / 64}
}

if {[info exists model_fits_only]} {
    return
}

set started [clock milliseconds]
set root [pwd]
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
source [file join $root benches tank.tcl]
source [file join $root meas settling.tcl]

# A failure also ends the runs that this bench started
rename fail fail_alone
proc fail {message} {
    stop_runs
    fail_alone $message
}

set codes {0 1 2 3}
set tunings {0.1 0.25 0.4 0.55 0.7 0.85 1.0}
set stop 60e-9 ;# length of each whole-VCO comparison run
set window [list [expr {$stop - 8e-9}] $stop]
set startup_stop 150e-9
set startup_window {130e-9 150e-9}
set push_step 0.05 ;# supply either side of the corner in the pushing runs, V
set slots [expr {[info exists env(MODEL_SLOTS)] ? $env(MODEL_SLOTS) : 3}] ;# ngspice runs at once, one thread each
set frequency_limit 1.0 ;# %, the model_frequency row

# Code 1 goes first: a band code crossed at the bank turns code 1 into code 2, about 2.5% away
set point_order {}
foreach code {1 2 0 3} {
    foreach tuning $tunings {
        lappend point_order [list $code $tuning]
    }
}

# Each bit reaches the bank through a kit inverter, so a bit of 1 takes an inverter input at 0 V
proc drives {code} {
    list "{vdd*[expr {1 - ($code >> 1)}]}" "{vdd*[expr {1 - ($code & 1)}]}"
}

proc millivolts {volts} {
    format %03d [expr {round($volts * 1000)}]
}

proc seconds_since {start} {
    expr {([clock milliseconds] - $start) / 1000.0}
}

# VIEWS
# The netlist names the blocks that signoff took from their extraction
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
set views {}
foreach block {vco_core vco_varactor vco_bank} {
    if {[regexp -line "^\\* $block, extracted by the project" $netlist]} {
        lappend views "$block extracted"
    } elseif {[regexp -line "^\\.subckt\\s+$block\\s" $netlist]} {
        lappend views "$block schematic"
    } else {
        fail "no $block subcircuit in $env(SIGNOFF_NETLIST)"
    }
}

# DECK PARTS
set whole [string map [list ROOT $root] {
.include ROOT/cells/vco.spice
.include ROOT/benches/fixture.spice
xharness vdd_source vddo_source b1_drive b0_drive tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
.options method=gear reltol=1e-4
}]
set header "* model testbench\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

# The kit varicap's substrate diode takes tlevc=1, as in the plain benches
set control {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
foreach pair $pairs
  altermod PREFIXxvaractor.xpair{$pair}:dsubw tlevc=1
end
}

# The settle check's own list of AC-coupled nodes, so that every node it reads is written
set gates [bias_columns $bias_pairs]

if {[catch {pair_conductance $env(SIGNOFF_NETLIST)} pairs]} {
    fail $pairs
}

# RUNS
# Every run is one ngspice process, and up to $slots run at once. Each deck is written here and
# started in the order of run_order.
set decks {}
set run_order {}
proc add_run {name deck} {
    dict set ::decks $name $deck
    lappend ::run_order $name
}

# INDUCTOR ALONE
# Differential reactance at 100 MHz, where the substrate capacitance and series loss add under
# 0.1%; the model takes the substrate capacitance into C_fixed
add_run inductor [string cat $header {
iprobe tn tp dc 0 ac 1
xinductor tp tn ct vco_inductor
.control
set num_threads=1
ac lin 1 100e6 100e6
let inductance = imag(v(tp) - v(tn)) / (2 * pi * 100e6)
echo "inductance = $&inductance"
.endc
.end
}]

# VARACTOR ALONE
# Small-signal C-V as the tank sees it, through its coupling capacitors, against the well voltage
# with the gates on their bias, and the share of the tank swing that reaches the gates. The sweep
# reaches beyond the tuning range by the largest gate swing. The common mode is half the supply,
# near the tank's own.
set varactor_volts {}
for {set step -8} {$step <= 18} {incr step} {
    lappend varactor_volts [expr {$step / 10.0}]
}
add_run varactor [string cat $header [string map [list CM [expr {$supply / 2}]] {
vp tp 0 dc CM ac 0.5
vn tn 0 dc CM ac 0.5 180
vtune vtune 0 dc 0.55
xvaractor tp tn vtune 0 vco_varactor
.options method=gear reltol=1e-4
}] [string map {PREFIX ""} $control] [string map [list VOLTS $varactor_volts] {
foreach volts VOLTS
  alter vtune dc = $volts
  ac lin 1 5e9 5e9
  let capacitance = imag(-i(vp)) / (2 * pi * 5e9)
  let share = abs(v(xvaractor.gate_p) - v(xvaractor.gate_n))
  echo "varactor_point $volts $&capacitance $&share"
  destroy all
end
.endc
.end
}]]

# LOOP GAIN AT TWO SUPPLIES
# Code 0 at 0.1 V, where the loop gain is least, as benches/loop_gain.tcl measures it. The
# inverter inputs sit on the supply, so both bits are low. At the corner supply the run also
# gives the code-0 tank table, with the pairs' own negative conductance taken off.
set tank_hz {4.0e9 4.25e9 4.5e9 4.75e9 5.0e9 5.25e9 5.5e9 5.75e9 6.0e9}
proc tank_measures {prefix} {
    set measures "let r_tank = 1 / (real(1 / (v(xvco.tp) - v(xvco.tn))) + g_pairs)\n"
    foreach hz $::tank_hz {
        append measures "meas ac ${prefix}_[expr {round($hz / 1e6)}] find r_tank at=$hz\n"
    }
    return $measures
}
set loop_supplies [list [expr {$supply - 0.4}] $supply]
set loop_body ""
foreach level $loop_supplies index {0 1} tank [list "" [tank_measures code0]] {
    append loop_body [string map [list LEVEL $level INDEX $index PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1] TANK $tank] {
alter vdd dc = LEVEL
alter vddo dc = LEVEL
alter vb1 dc = LEVEL
alter vb0 dc = LEVEL
op
PAIRS_OP
ac lin 401 3g 7g
PAIRS_AC
let y = 1 / (v(xvco.tp) - v(xvco.tn))
let b = imag(y)
let g = real(y)
meas ac g_total_INDEX find g when b=0 cross=1
meas ac g_core_INDEX find g_pairs when b=0 cross=1
let loop_gain_INDEX = g_core_INDEX / (g_core_INDEX + g_total_INDEX)
echo "loop_gain_INDEX = $&loop_gain_INDEX"
echo "pairs_conductance_INDEX = $&g_core_INDEX"
TANK
destroy all
}]
}
add_run loop_gain [string cat $header {
vdd vdd_source 0 {vdd}
vddo vddo_source 0 {vddo}
vb1 b1_drive 0 {vdd}
vb0 b0_drive 0 {vdd}
vtune tune_source 0 0.1
iprobe xvco.tn xvco.tp dc 0 ac 1
} $whole [string map {PREFIX xvco.} $control] $loop_body {
.endc
.end
}]

# BANK ALONE
# Each code at 2 Vpp about half the supply, from the fundamental of the current over ten cycles
# once the bit filters and the plates have settled, with the centre tap held at half the supply
# through 1 ohm as the inductor holds it
foreach code $codes {
    set bit0 [expr {$code & 1}]
    set bit1 [expr {$code >> 1}]
    add_run bank_code$code [string cat $header [string map [list CM [expr {$supply / 2}] SIDE 0.5 BIT0 $bit0 BIT1 $bit1] {
vp drive_p 0 dc CM sin(CM SIDE 5e9)
vn drive_n 0 dc CM sin(CM -SIDE 5e9)
rp drive_p tp 1
rn drive_n tn 1
vct centre 0 CM
rct centre ct 1
vsupply vdd 0 {vdd}
vin0 in0 0 pulse({vdd*BIT0} {vdd*(1-BIT0)} 1n 100p 100p 1 2)
vin1 in1 0 pulse({vdd*BIT1} {vdd*(1-BIT1)} 1n 100p 100p 1 2)
xdrive0 b0 in0 vdd 0 sg13g2_inv_1
xdrive1 b1 in1 vdd 0 sg13g2_inv_1
xbank tp tn ct b0 b1 vdd 0 vco_bank
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(tp) v(tn) i(vp) i(vn)
let omega = 2 * pi * 5e9
tran 2p 62n 60n 2p
linearize v(tp) v(tn) i(vp) i(vn)
let last = length(time) - 1
let phase = omega * time
let current = (-i(vp) + i(vn)) / 2
let charge_v = integ((v(tp) - v(tn)) * sin(phase))
let charge_c = integ(current * cos(phase))
let capacitance = (charge_c[last] - charge_c[0]) / (charge_v[last] - charge_v[0]) / omega
echo "bank_capacitance = $&capacitance"
.endc
.end
}]]
}

# BANK DELAY
# From code 0 to code 3 with the tank driven as above: the time from B0 crossing half the supply
# to the MSB switch gate crossing it, which is when the bank takes a new code
add_run bank_delay [string cat $header [string map [list CM [expr {$supply / 2}]] {
vp drive_p 0 dc CM sin(CM 0.5 5e9)
vn drive_n 0 dc CM sin(CM -0.5 5e9)
rp drive_p tp 1
rn drive_n tn 1
vct centre 0 CM
rct centre ct 1
vsupply vdd 0 {vdd}
vin in 0 pulse({vdd} 0 1n 100p 100p 1 2)
xdrive0 b0 in vdd 0 sg13g2_inv_1
xdrive1 b1 in vdd 0 sg13g2_inv_1
xbank tp tn ct b0 b1 vdd 0 vco_bank
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(b0) v(xbank.gate1)
tran 2p 30n
meas tran pin_edge when v(b0)=CM cross=1
meas tran gate_edge when v(xbank.gate1)=CM cross=1
let delay = gate_edge - pin_edge
echo "bank_delay = $&delay"
.endc
.end
}]]

# START-UP RUNS
# From a 100 ps supply edge with the 1 mV seed. Code 3 at 1.0 V also gives the code-3 tank table
# at the operating point and the DC supply current on both sides of the corner supply.
foreach {name code tuning length extra} [list startup_c3 3 1.0 $stop [string map [list PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1] MEASURES [tank_measures tank] \
    LOW [expr {$supply - 0.05}] HIGH [expr {$supply + 0.05}] SUPPLY $supply FROM [expr {$supply - 0.06}] TO [expr {$supply + 0.06}]] {
op
PAIRS_OP
ac lin 81 4g 6g
PAIRS_AC
MEASURES
dc vdd FROM TO 0.01
let supply_current = -i(vdd)
meas dc current_low find supply_current at=LOW
meas dc current_high find supply_current at=HIGH
meas dc current_dc find supply_current at=SUPPLY
}] startup_c0 0 0.1 $startup_stop {}] {
    lassign [drives $code] drive1 drive0
    add_run $name [string cat $header [string map [list DRIVE1 $drive1 DRIVE0 $drive0 TUNE $tuning] {
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
vb1 b1_drive 0 DRIVE1
vb0 b0_drive 0 DRIVE0
vtune tune_source 0 TUNE
iprobe xvco.tn xvco.tp dc 0 ac 1
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)=TUNE
}] $whole [string map {PREFIX xvco.} $control] $extra [string map [list FOLDER $folder NAME $name STOP $length] {
save v(xvco.tp) v(xvco.tn) i(vdd)
tran 2p STOP uic
wrdata FOLDER/NAME.txt v(xvco.tp) v(xvco.tn) i(vdd)
.endc
.end
}]]
}

# WHOLE VCO FROM ITS OPERATING POINT
# Each run starts from its own operating point with a differential kick, as the band testbench
# does, and keeps the last 10 ns. Code 2 at 0.55 V runs again at 50 mV either side of the corner
# supply for the pushing, with VDDO and the B0 inverter input moved with it.
proc steady_deck {name code tuning {offset 0}} {
    global header whole control folder gates stop
    set share1 [expr {1 - ($code >> 1)}]
    set share0 [expr {1 - ($code & 1)}]
    string cat $header [string map [list SHARE1 $share1 SHARE0 $share0 TUNE $tuning OFFSET $offset] {
vdd vdd_source 0 {vdd+OFFSET}
vddo vddo_source 0 {vddo+OFFSET}
vb1 b1_drive 0 {(vdd+OFFSET)*SHARE1}
vb0 b0_drive 0 {(vdd+OFFSET)*SHARE0}
vtune tune_source 0 TUNE
iseed xvco.tn xvco.tp dc 0 pulse(0 400u 10p 10p 10p 100p 1)
}] $whole [string map {PREFIX xvco.} $control] [string map [list FOLDER $folder NAME $name GATES $gates \
        STOP $stop START [expr {$stop - 10e-9}]] {
save v(xvco.tp) v(xvco.tn) i(vdd) GATES
tran 2p STOP START
wrdata FOLDER/NAME.txt v(xvco.tp) v(xvco.tn) i(vdd) GATES
.endc
.end
}]
}


# ORDER
# The runs that the parameters wait for, the longest first, then the code-1 points, which a
# crossed band code moves first
foreach point $point_order {
    lassign $point code tuning
    set name point_c${code}_v[millivolts $tuning]
    add_run $name [steady_deck $name $code $tuning]
}
add_run push_lo [steady_deck push_lo 2 0.55 -$push_step]
add_run push_hi [steady_deck push_hi 2 0.55 $push_step]
set parameter_inputs {startup_c0 inductor varactor loop_gain bank_code0 bank_code1 bank_code2 bank_code3 bank_delay startup_c3 point_c3_v1000 point_c0_v100}
set points_first [lsearch -all -inline $run_order point_c1_*]
set later {push_lo push_hi}
set rest {}
foreach name $run_order {
    if {$name ni [concat $parameter_inputs $points_first $later]} {
        lappend rest $name
    }
}
set run_order [concat $parameter_inputs $points_first $later $rest]

# SCHEDULER
# Each run's deck is written beside its log. A failed run ends the bench with its log named.
set running {}
set finished {}
set queue $run_order

proc launch {name} {
    global folder running decks
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [dict get $decks $name]
    close $handle
    set log [open [file join $folder $name.log] w]
    set channel [open "|[list ngspice -b $deck 2>@1]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel $log]
    dict set running $name $channel
}

proc collect {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set status "$message ([dict get $options -errorcode])"
    }
    dict unset ::running $name
    lappend ::finished $name $status
}

# Ends the runs still going, each by the process id that this bench started
proc stop_runs {} {
    global running
    dict for {name channel} $running {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
        catch {close $channel}
    }
    set running {}
}

proc log_of {name} {
    set handle [open [file join $::folder $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

# Next finished run, starting queued ones while slots are free
proc next_finished {} {
    global queue running finished slots
    while {[llength $finished] == 0} {
        while {[dict size $running] < $slots && [llength $queue] > 0} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {[dict size $running] == 0} {
            return {}
        }
        vwait ::finished
    }
    set result [lrange $finished 0 1]
    set finished [lrange $finished 2 end]
    lassign $result name status
    if {$status ne "ok"} {
        stop_runs
        fail "ngspice failed on $name.sp: $status (see $name.log)"
    }
    return $name
}

# READING
# Each reader takes one finished run and keeps its results

proc read_inductor {} {
    global inductance
    set inductance [value [log_of inductor] inductance]
    if {$inductance <= 0} {
        fail "inductance $inductance H of vco_inductor is not positive"
    }
}

proc read_varactor {} {
    global varactor_volts varactor_f varactor_share
    set log [log_of varactor]
    set varactor_f {}
    set varactor_share {}
    foreach volts $varactor_volts {
        if {![regexp -line "^varactor_point $volts (\\S+) (\\S+)\\s*$" $log -> farads share] \
                || ![string is double -strict $farads] || ![string is double -strict $share] || $farads <= 0} {
            fail "no varactor capacitance at $volts V in varactor.log"
        }
        lappend varactor_f $farads
        lappend varactor_share $share
    }
}

proc tank_table {log prefix} {
    set table {}
    foreach hz $::tank_hz {
        set ohm [value $log ${prefix}_[expr {round($hz / 1e6)}]]
        if {$ohm <= 0} {
            fail "tank resistance $ohm ohm at $hz Hz ($prefix) is not positive"
        }
        lappend table $ohm
    }
    return $table
}

proc read_loop_gain {} {
    global loop_supplies loop_gains pairs_conductances startup_supply tank_ohm_code0
    set log [log_of loop_gain]
    set loop_gains [list [value $log loop_gain_0] [value $log loop_gain_1]]
    set pairs_conductances [list [value $log pairs_conductance_0] [value $log pairs_conductance_1]]
    set tank_ohm_code0 [tank_table $log code0]
    if {[catch {unity_supply [lindex $loop_supplies 0] [lindex $loop_gains 0] \
            [lindex $loop_supplies 1] [lindex $loop_gains 1]} startup_supply]} {
        fail "loop gain run: $startup_supply"
    }
    if {$startup_supply <= 0} {
        fail "the loop gain reaches one at $startup_supply V, not a positive supply"
    }
}

proc read_bank {code} {
    global bank_f
    set farads [value [log_of bank_code$code] bank_capacitance]
    if {$farads <= 0} {
        fail "bank capacitance $farads F in code $code is not positive"
    }
    dict set bank_f $code $farads
}

proc read_bank_delay {} {
    global bank_delay
    set bank_delay [value [log_of bank_delay] bank_delay]
    if {$bank_delay <= 0} {
        fail "bank delay $bank_delay s is not positive"
    }
}

# t90, final swing and current of a start-up run, and its envelope
proc read_startup {name} {
    global folder startup_stop startup_window stop seed
    set length [expr {$name eq "startup_c0" ? $startup_stop : $stop}]
    set final [expr {$name eq "startup_c0" ? $startup_window : [list [expr {$stop - 20e-9}] $stop]}]
    set path [file join $folder $name.txt]
    if {[catch {
        set wave [read_wave $path {v(xvco.tp) v(xvco.tn) i(vdd)}]
        set time [dict get $wave time]
        set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
        set start [startup $time $tank 0 $length {*}$final 0.6]
        set current [expr {-[average_over_cycles $time [dict get $wave i(vdd)] $tank {*}$final]}]
        set cycles [envelope $time $tank 0 $length]
    } message]} {
        fail "$name: $message"
    }
    dict create t90 [dict get $start t90] swing [dict get $start final] current $current cycles $cycles
}

# Frequency with the settle check, swing and current of a run from its operating point
proc read_steady {name} {
    global folder window
    set path [file join $folder $name.txt]
    if {[catch {
        set run [settled_frequency $path $window i(vdd)]
        set wave [dict get $run wave]
        set time [dict get $run time]
        set tank [dict get $run tank]
        set swing [pp $time $tank {*}$window]
        set current [expr {-[average_over_cycles $time [dict get $wave i(vdd)] $tank {*}$window]}]
    } message]} {
        fail "$name: $message"
    }
    dict create frequency [dict get $run frequency] current $current swing $swing \
        settle [dict get $run settle] drift [dict get $run drift]
}

# PARAMETERS
# Written once the block runs, both start-ups and the two calibration points are in

proc write_parameters {path pushing} {
    global inductance c_fixed bank_f varactor_volts varactor_f varactor_share tank_hz tank_ohm \
        tank_ohm_code0 knee dc_knee dc_slope slope per_vpp gain gain_code0 startup_supply conductance conductance_per_v \
        bias_tau supply views bank_delay
    set handle [open $path w]
    puts $handle "# VCO model parameters at $::env(SIGNOFF_CORNER), written by benches/model.tcl from [join $views {, }]"
    puts $handle [format "inductance_h %.6g" $inductance]
    puts $handle [format "c_fixed_f %.6g" $c_fixed]
    puts $handle "c_bank_f [lmap code {0 1 2 3} {format %.6g [dict get $bank_f $code]}]"
    puts $handle "varactor_volts $varactor_volts"
    puts $handle "varactor_f [lmap farads $varactor_f {format %.6g $farads}]"
    puts $handle "varactor_gate_share [lmap share $varactor_share {format %.6g $share}]"
    puts $handle "tank_hz [lmap hz $tank_hz {format %.6g $hz}]"
    puts $handle "tank_ohm [lmap ohm $tank_ohm {format %.6g $ohm}]"
    puts $handle "tank_ohm_code0 [lmap ohm $tank_ohm_code0 {format %.6g $ohm}]"
    puts $handle [format "core_knee_v %.6g" $knee]
    puts $handle [format "core_dc_knee_v %.6g" $dc_knee]
    puts $handle [format "core_dc_slope_a_per_v %.6g" $dc_slope]
    puts $handle [format "core_slope_a_per_v %.6g" $slope]
    puts $handle [format "core_a_per_vpp %.6g" $per_vpp]
    puts $handle [format "amplitude_gain %.6g" $gain]
    puts $handle [format "amplitude_gain_code0 %.6g" $gain_code0]
    # The rails limit the swing near 2 VDD, and the fast corners pass it by a few percent, so the
    # ceiling sits 10% above and only holds a fit whose swing term has turned positive
    puts $handle "amplitude_ceiling_vpp_per_v 2.2"
    puts $handle [format "startup_supply_v %.6g" $startup_supply]
    puts $handle [format "startup_conductance_s %.6g" $conductance]
    puts $handle [format "startup_conductance_s_per_v %.6g" $conductance_per_v]
    puts $handle [format "startup_bias_tau_s %.6g" $bias_tau]
    puts $handle [format "pushing_hz_per_v %.6g" $pushing]
    puts $handle [format "corner_supply_v %.6g" $supply]
    puts $handle [format "bank_delay_s %.6g" $bank_delay]
    close $handle
}

proc fit_parameters {} {
    global inductance bank_f varactor_volts varactor_f varactor_share tank_hz tank_ohm supply seed pi \
        startups steady c_fixed knee dc_knee dc_slope slope per_vpp gain gain_code0 conductance conductance_per_v bias_tau \
        growth t0 loop_supplies pairs_conductances
    set log [log_of startup_c3]
    set tank_ohm [tank_table $log tank]
    set current_low [value $log current_low]
    set current_high [value $log current_high]
    if {$current_high <= $current_low} {
        fail "DC supply current $current_low A at -50 mV and $current_high A at +50 mV does not rise"
    }
    set dc_slope [expr {($current_high - $current_low) / 0.1}]
    set dc_knee [expr {$supply - [value $log current_dc] / $dc_slope}]
    set slope $dc_slope

    # Fixed capacitance from the settled frequency in code 3 at 1.0 V
    set calibration [dict get $steady point_c3_v1000]
    set hz [dict get $calibration frequency]
    set swing [dict get $calibration swing]
    set current [dict get $calibration current]
    set c_fixed [expr {1.0 / (pow(2 * $pi * $hz, 2) * $inductance) - [dict get $bank_f 3] \
        - [varactor_average $varactor_volts $varactor_f $varactor_share 1.0 $swing]}]
    if {$c_fixed <= 0} {
        fail "fixed capacitance $c_fixed F from the calibration point is not positive"
    }

    # Current through the two calibration points, code 3 at 1.0 V and code 0 at 0.1 V
    set calibration [dict get $steady point_c0_v100]
    if {[catch {current_fit $supply $slope $swing $current [dict get $calibration swing] [dict get $calibration current]} fit]} {
        fail "current fit: $fit"
    }
    lassign $fit knee per_vpp

    # Swing over (8/pi) I R(f) at each calibration point
    set gain [expr {$swing / (8 / $pi * $current * [interpolate $tank_hz $tank_ohm $hz])}]
    set gain_code0 [expr {[dict get $calibration swing] / (8 / $pi * [dict get $calibration current] \
        * [interpolate $tank_hz $::tank_ohm_code0 [dict get $calibration frequency]])}]

    # Start-up: G from the growth in code 0 at 0.1 V at small swing, then the bias time constant
    # from its t90, and G's supply term from the loop-gain run. Code 0 has the least loop gain, so
    # its delay is the most sensitive to G, and code 3 is the prediction that the row checks.
    set low [dict get $startups startup_c0]
    if {[catch {growth_tau [dict get $low cycles] $seed [dict get $low swing]} growth]} {
        fail "startup_c0: $growth"
    }
    set small [expr {$c_fixed + [dict get $bank_f 0] + [varactor_average $varactor_volts $varactor_f $varactor_share 0.1 0.0]}]
    set small_hz [expr {1.0 / (2 * $pi * sqrt($inductance * $small))}]
    set resistance [interpolate $tank_hz $::tank_ohm_code0 $small_hz]
    set conductance [pair_conductance_fit $growth $resistance $small]
    set t0 [startup_offset [dict get $low t90] $growth [dict get $low swing] $seed]
    if {[catch {bias_tau_fit $t0 [expr {$conductance * $resistance}]} bias_tau]} {
        fail "startup_c0: $bias_tau"
    }
    if {[catch {conductance_per_volt $conductance {*}[join [lmap level $loop_supplies pairs $pairs_conductances {list $level $pairs}]]} \
            conductance_per_v]} {
        fail "loop gain run: $conductance_per_v"
    }
}

# MODEL
proc points_file {path points} {
    set handle [open $path w]
    foreach point $points {
        puts $handle [join $point " "]
    }
    close $handle
}

# The final files are points.txt and startups.txt, which make curves reads beside the parameters
proc run_model {parameters points startups {prefix ""}} {
    global folder root
    set points_path [file join $folder ${prefix}points.txt]
    set startups_path [file join $folder ${prefix}startups.txt]
    points_file $points_path $points
    points_file $startups_path $startups
    set program [file join $folder model_compare.vvp]
    if {![file exists $program]} {
        if {[catch {exec iverilog -g2012 -o $program [file join $root model vco_model.sv] \
                [file join $root benches model_compare.sv] 2>@1} message]} {
            fail "model in Icarus: $message"
        }
    }
    if {[catch {exec vvp -n $program +parameters=$parameters +points=$points_path +startups=$startups_path 2>@1} log]} {
        fail "model in Icarus: $log"
    }
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^point (\d+) code (\d) vtune (\S+) frequency_hz (\S+) current_a (\S+) amplitude_vpp (\S+)} \
                $line -> index code tuning hz amps swing]} {
            dict set result point $index [list $hz $amps $swing]
        }
        if {[regexp {^startup (\d+) code (\d) vtune (\S+) startup_s (\S+)} $line -> index code tuning seconds]} {
            dict set result startup $index $seconds
        }
    }
    if {![dict exists $result point] || [dict size [dict get $result point]] != [llength $points]} {
        fail "model in Icarus: not every one of [llength $points] points in its output"
    }
    if {![dict exists $result startup] || [dict size [dict get $result startup]] != [llength $startups]} {
        fail "model in Icarus: not every one of [llength $startups] start-ups in its output"
    }
    return $result
}

# Every point at the corner supply, then the two pushing supplies
set model_points {}
set point_index {}
foreach point $point_order {
    lassign $point code tuning
    dict set point_index point_c${code}_v[millivolts $tuning] [llength $model_points]
    lappend model_points [list $code $tuning $supply]
}
dict set point_index push_lo [llength $model_points]
lappend model_points [list 2 0.55 [expr {$supply - $push_step}]]
dict set point_index push_hi [llength $model_points]
lappend model_points [list 2 0.55 [expr {$supply + $push_step}]]
set model_startups [list [list 0 0.1 $supply] [list 3 1.0 $supply]]

# The figures that stop the bench: the frequency error at a point
proc frequency_error {name} {
    global steady model
    set model_hz [lindex [dict get $model point [dict get $::point_index $name]] 0]
    set hz [dict get $steady $name frequency]
    expr {100.0 * ($model_hz - $hz) / $hz}
}

proc judge {name} {
    global frequency_limit started
    set error [frequency_error $name]
    if {abs($error) > $frequency_limit} {
        stop_runs
        puts "model stopped at its first point over the frequency limit, $name, after [seconds_since $started] s"
        puts [format "error_%s_pct = %.6g" [string map {point_ ""} $name] $error]
        puts [format "freq_error_pct = %.4g" [expr {abs($error)}]]
        puts [format "bench_wall_s = %.1f" [seconds_since $started]]
        exit 0
    }
}

# MAIN LOOP
# Points at the corner supply are judged as soon as the model has run. Their frequency does not
# depend on the pushing term, which multiplies the supply's distance from the corner, so the
# first model run takes it as zero.
set startups {}
set steady {}
set bank_f {}
set model {}
set done {}
while {[set name [next_finished]] ne ""} {
    switch -glob -- $name {
        inductor { read_inductor }
        varactor { read_varactor }
        loop_gain { read_loop_gain }
        bank_code* { read_bank [string index $name end] }
        bank_delay { read_bank_delay }
        startup_* { dict set startups $name [read_startup $name] }
        default { dict set steady $name [read_steady $name] }
    }
    lappend done $name
    if {$model eq {}} {
        set missing 0
        foreach input $parameter_inputs {
            if {$input ni $done} {
                set missing 1
            }
        }
        if {!$missing} {
            fit_parameters
            write_parameters [file join $folder vco_model_unpushed.params] 0.0
            set model [run_model [file join $folder vco_model_unpushed.params] $model_points $model_startups unpushed_]
            foreach earlier $done {
                if {[string match point_* $earlier]} {
                    judge $earlier
                }
            }
        }
    } elseif {[string match point_* $name]} {
        judge $name
    }
}
foreach name $run_order {
    if {$name ni $done} {
        fail "no result from $name"
    }
}

# SUPPLY TERMS
# The running current rises with the supply faster than the DC sweep says, so its slope is taken
# again from the two pushing runs, and its knee follows so that the currents at the corner supply
# stay. The frequency's supply term is then what the transistors' pushing adds to the model's own
# through the swing.
if {[catch {running_slope $per_vpp {*}[join [lmap side {push_lo push_hi} {
        list [dict get $steady $side swing] [dict get $steady $side current]}]] [expr {2 * $push_step}]} running]} {
    fail "running current slope: $running"
}
set knee [expr {$supply - $slope * ($supply - $knee) / $running}]
set slope $running
write_parameters [file join $folder vco_model_unpushed.params] 0.0
set model [run_model [file join $folder vco_model_unpushed.params] $model_points $model_startups unpushed_]
set unpushed_lo [lindex [dict get $model point [dict get $point_index push_lo]] 0]
set unpushed_hi [lindex [dict get $model point [dict get $point_index push_hi]] 0]
set vco_lo [dict get $steady push_lo frequency]
set vco_hi [dict get $steady push_hi frequency]
set pushing [expr {(($vco_hi - $vco_lo) - ($unpushed_hi - $unpushed_lo)) / (2 * $push_step)}]
set parameters [file join $folder vco_model.params]
write_parameters $parameters $pushing
set model [run_model $parameters $model_points $model_startups]

# COMPARISON
# model_points.txt keeps the points at the corner supply for the tuning-curve plot. The frequency
# is compared at the corner supply and at the higher pushing supply; current and swing at both
# pushing supplies too.
set table [open [file join $folder model_points.txt] w]
puts $table "code vtune_v vco_hz model_hz vco_a model_a vco_vpp model_vpp"
set frequency_errors {}
set current_errors {}
set swing_errors {}
set settles {}
set drifts {}
set figures {}
foreach point [concat $point_order {{2 0.55 push_lo} {2 0.55 push_hi}}] {
    lassign $point code tuning side
    if {$side eq ""} {
        set name point_c${code}_v[millivolts $tuning]
        set label c${code}_v[millivolts $tuning]
    } else {
        set name $side
        set label $side
    }
    set index [dict get $point_index $name]
    lassign [dict get $model point $index] model_hz model_amps model_swing
    set run [dict get $steady $name]
    set hz [dict get $run frequency]
    set amps [dict get $run current]
    set swing [dict get $run swing]
    set error [expr {100 * ($model_hz - $hz) / $hz}]
    set current_error [expr {100 * ($model_amps - $amps) / $amps}]
    set swing_error [expr {100 * ($model_swing - $swing) / $swing}]
    if {$name ne "push_lo"} {
        lappend frequency_errors [expr {abs($error)}]
    }
    lappend current_errors [expr {abs($current_error)}]
    lappend swing_errors [expr {abs($swing_error)}]
    lappend settles [dict get $run settle]
    lappend drifts [dict get $run drift]
    if {$side eq ""} {
        puts $table [format "%d %.3f %.9e %.9e %.6e %.6e %.6e %.6e" $code $tuning $hz $model_hz \
            $amps $model_amps $swing $model_swing]
    }
    lappend figures vco_${label}_ghz [expr {$hz * 1e-9}] model_${label}_ghz [expr {$model_hz * 1e-9}] \
        error_${label}_pct $error current_${label}_pct $current_error swing_${label}_pct $swing_error
}
close $table

set startup_errors {}
foreach name {startup_c0 startup_c3} index {0 1} {
    set vco_t90 [dict get $startups $name t90]
    set model_t90 [dict get $model startup $index]
    lappend startup_errors [startup_error_pct $model_t90 $vco_t90]
    lappend figures ${name}_vco_ns [expr {$vco_t90 * 1e9}] ${name}_model_ns [expr {$model_t90 * 1e9}]
}
if {[catch {growth_tau [dict get $startups startup_c3 cycles] $seed [dict get $startups startup_c3 swing]} code3_growth]} {
    fail "startup_c3: $code3_growth"
}

puts "model against the whole VCO with [join $views {, }]; the buffer, inductor and routing are schematic"
puts [format "freq_error_pct = %.4g" [tcl::mathfunc::max {*}$frequency_errors]]
puts [format "current_error_pct = %.4g" [tcl::mathfunc::max {*}$current_errors]]
puts [format "amplitude_error_pct = %.4g" [tcl::mathfunc::max {*}$swing_errors]]
puts [format "startup_error_pct = %.4g" [tcl::mathfunc::max {*}$startup_errors]]
puts [format "settle_mv = %.4g" [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]]
puts [format "drift_mhz = %.4g" [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]]
puts [format "inductance_nh = %.5g" [expr {$inductance * 1e9}]]
puts [format "c_fixed_ff = %.4g" [expr {$c_fixed * 1e15}]]
puts [format "bank_step_ff = %.4g" [expr {([dict get $bank_f 0] - [dict get $bank_f 3]) / 3 * 1e15}]]
puts [format "varactor_span_ff = %.4g" [expr {([varactor_average $varactor_volts $varactor_f $varactor_share 0.1 1.2] \
    - [varactor_average $varactor_volts $varactor_f $varactor_share 1.0 1.2]) * 1e15}]]
puts [format "core_ma_per_vpp = %.4g" [expr {$per_vpp * 1e3}]]
puts [format "amplitude_gain = %.4g" $gain]
puts [format "amplitude_gain_code0 = %.4g" $gain_code0]
puts [format "growth_tau_c0_ns = %.4g" [expr {$growth * 1e9}]]
puts [format "growth_tau_c3_ns = %.4g" [expr {$code3_growth * 1e9}]]
puts [format "bias_tau_ns = %.4g" [expr {$bias_tau * 1e9}]]
puts [format "pair_conductance_ms_per_v = %.4g" [expr {$conductance_per_v * 1e3}]]
puts [format "pair_conductance_ms = %.4g" [expr {$conductance * 1e3}]]
puts [format "loop_gain_low = %.4g" [lindex $loop_gains 0]]
puts [format "loop_gain_corner = %.4g" [lindex $loop_gains 1]]
puts [format "startup_supply_v = %.4g" $startup_supply]
puts [format "bank_delay_ns = %.4g" [expr {$bank_delay * 1e9}]]
puts [format "pushing_mhz_per_v = %.4g" [expr {abs($vco_hi - $vco_lo) / (2 * $push_step) * 1e-6}]]
puts [format "model_pushing_mhz_per_v = %.4g" [expr {abs($pushing) * 1e-6}]]
foreach {name number} $figures {
    puts [format "%s = %.6g" $name $number]
}
puts [format "bench_wall_s = %.1f" [seconds_since $started]]
