# The real-number model's parameters from block runs at this corner, then the model against the
# whole VCO in every code at five tuning voltages, in Icarus and in Verilator.

set root [pwd]
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
source [file join $root benches tank.tcl]
source [file join $root meas settling.tcl]

set inductance 2.0e-9 ;# differential inductance of the tank inductor model
set seed 1e-3 ;# differential seed of the start-up runs, V
set codes {0 1 2 3}
set tunings {0.1 0.25 0.55 0.85 1.0}
set window {52e-9 60e-9} ;# frequency window of each 60 ns comparison run
set pi [expr {acos(-1)}]

# Each bit reaches the bank through a kit inverter, so a bit of 1 takes an inverter input at 0 V
proc drives {code} {
    list "{vdd*[expr {1 - ($code >> 1)}]}" "{vdd*[expr {1 - ($code & 1)}]}"
}

proc millivolts {volts} {
    format %03d [expr {round($volts * 1000)}]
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
set gates {v(xvco.xcore.gate_n1) v(xvco.xcore.bias_n) v(xvco.xcore.gate_n2) v(xvco.xcore.gate_p1) v(xvco.xcore.bias_p) v(xvco.xcore.gate_p2) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n)}

# WHOLE VCO, CODE 3 AT 1.0 V
# One run from a 100 ps supply edge with a 1 mV seed gives the start-up, and its last 8 ns the
# frequency, swing and current. Before it, the tank's loss at the operating point from .ac, with
# the pairs' own negative conductance taken off, and the supply current at DC on both sides of
# the corner supply.
if {[catch {pair_conductance $env(SIGNOFF_NETLIST)} pairs]} {
    fail $pairs
}
set tank_hz {4.0e9 4.25e9 4.5e9 4.75e9 5.0e9 5.25e9 5.5e9 5.75e9 6.0e9}
set measures {}
foreach hz $tank_hz {
    set name tank_[expr {round($hz / 1e6)}]
    append measures "meas ac $name find r_tank at=$hz\n"
}
lassign [drives 3] drive1 drive0
set calibration_window {92e-9 100e-9}
set deck [string cat $header [string map [list DRIVE1 $drive1 DRIVE0 $drive0] {
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
vb1 b1_drive 0 DRIVE1
vb0 b0_drive 0 DRIVE0
vtune tune_source 0 1.0
iprobe xvco.tn xvco.tp dc 0 ac 1
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)=1.0
}] $whole [string map {PREFIX xvco.} $control] [string map [list PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1] MEASURES $measures FOLDER $folder \
    GATES $gates LOW [expr {$supply - 0.05}] HIGH [expr {$supply + 0.05}] SUPPLY $supply \
    FROM [expr {$supply - 0.06}] TO [expr {$supply + 0.06}]] {
op
PAIRS_OP
ac lin 81 4g 6g
PAIRS_AC
let r_tank = 1 / (real(1 / (v(xvco.tp) - v(xvco.tn))) + g_pairs)
MEASURES
dc vdd FROM TO 0.01
let supply_current = -i(vdd)
meas dc current_low find supply_current at=LOW
meas dc current_high find supply_current at=HIGH
meas dc current_dc find supply_current at=SUPPLY
save v(xvco.tp) v(xvco.tn) i(vdd) GATES
tran 2p 100n uic
wrdata FOLDER/calibration.txt v(xvco.tp) v(xvco.tn) i(vdd) GATES
.endc
.end
}]]
set log [simulate $folder calibration $deck]
set tank_ohm {}
foreach hz $tank_hz {
    set ohm [value $log tank_[expr {round($hz / 1e6)}]]
    if {$ohm <= 0} {
        fail "tank resistance $ohm ohm at $hz Hz is not positive"
    }
    lappend tank_ohm $ohm
}
set current_low [value $log current_low]
set current_high [value $log current_high]
set current_dc [value $log current_dc]

set path [file join $folder calibration.txt]
if {[catch {
    set run [settled_frequency $path $calibration_window i(vdd)]
    set wave [dict get $run wave]
    set time [dict get $run time]
    set tank [dict get $run tank]
    set calibration_hz [dict get $run frequency]
    set calibration_amplitude [pp $time $tank {*}$calibration_window]
    set calibration_current [expr {-[average_over_cycles $time [dict get $wave i(vdd)] $tank {*}$calibration_window]}]
    set common_mode 0.0
    set count 0
    foreach plus [dict get $wave v(xvco.tp)] minus [dict get $wave v(xvco.tn)] t $time {
        if {$t >= [lindex $calibration_window 0]} {
            set common_mode [expr {$common_mode + 0.5 * ($plus + $minus)}]
            incr count
        }
    }
    set common_mode [expr {$common_mode / $count}]
    set start [startup $time $tank 0 100e-9 80e-9 100e-9 0.6]
    set calibration_t90 [dict get $start t90]

    # Envelope growth from ten times the seed to a tenth of the final swing
    set points {}
    foreach cycle [envelope $time $tank 0 100e-9] {
        lassign $cycle middle swing
        if {$swing >= 10 * $seed && $swing <= 0.1 * [dict get $start final]} {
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
    set growth_tau [expr {1.0 / $rate}]
} message]} {
    fail "calibration run: $message"
}
if {$calibration_current <= 0 || $current_high <= $current_low} {
    fail "supply current $calibration_current A in the run, $current_low A and $current_high A at DC: not a rising positive current"
}

# VARACTOR ALONE
# Small-signal C-V as the tank sees it, through its coupling capacitors, against the well voltage
# with the gates on their bias, and the share of the tank swing that reaches the gates. The sweep
# reaches beyond the tuning range by the largest gate swing.
set varactor_volts {}
for {set step -8} {$step <= 18} {incr step} {
    lappend varactor_volts [expr {$step / 10.0}]
}
set deck [string cat $header [string map [list CM $common_mode] {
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
set log [simulate $folder varactor $deck]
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

# BANK ALONE
# Each code at the calibration run's swing and common mode, from the fundamental of the current
# over ten cycles once the plates have settled through their bias resistors
set bank_f {}
foreach code $codes {
    set bit0 [expr {$code & 1}]
    set bit1 [expr {$code >> 1}]
    set deck [string cat $header [string map [list CM $common_mode SIDE [expr {$calibration_amplitude / 4}] BIT0 $bit0 BIT1 $bit1] {
vp drive_p 0 dc CM sin(CM SIDE 5e9)
vn drive_n 0 dc CM sin(CM -SIDE 5e9)
rp drive_p tp 1
rn drive_n tn 1
vsupply vdd 0 {vdd}
vin0 in0 0 pulse({vdd*BIT0} {vdd*(1-BIT0)} 1n 100p 100p 1 2)
vin1 in1 0 pulse({vdd*BIT1} {vdd*(1-BIT1)} 1n 100p 100p 1 2)
xdrive0 b0 in0 vdd 0 sg13g2_inv_1
xdrive1 b1 in1 vdd 0 sg13g2_inv_1
xbank tp tn b0 b1 vdd 0 vco_bank
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(tp) v(tn) i(vp) i(vn)
let omega = 2 * pi * 5e9
tran 2p 32n 30n 2p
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
    set log [simulate $folder bank_code$code $deck]
    set farads [value $log bank_capacitance]
    if {$farads <= 0} {
        fail "bank capacitance $farads F in code $code is not positive"
    }
    lappend bank_f $farads
}

# VARACTOR AVERAGED OVER THE SWING
# The describing-function average of the C-V over the gate swing, as the model takes it
proc interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set i [expr {[lsearch -bisect -real $xs $x]}]
    set xa [lindex $xs $i]
    set xb [lindex $xs $i+1]
    expr {[lindex $ys $i] + ([lindex $ys $i+1] - [lindex $ys $i]) * ($x - $xa) / ($xb - $xa)}
}

proc varactor_average {tuning amplitude} {
    global varactor_volts varactor_f varactor_share pi
    set gate [expr {[interpolate $varactor_volts $varactor_share $tuning] * $amplitude / 4}]
    set sum 0.0
    for {set k 0} {$k < 64} {incr k} {
        set theta [expr {2 * $pi * ($k + 0.5) / 64}]
        set farads [interpolate $varactor_volts $varactor_f [expr {$tuning - $gate * cos($theta)}]]
        set sum [expr {$sum + 2 * pow(sin($theta), 2) * $farads}]
    }
    expr {$sum / 64}
}

# PARAMETERS
set c_fixed [expr {1.0 / (pow(2 * $pi * $calibration_hz, 2) * $inductance) - [lindex $bank_f 3] \
    - [varactor_average 1.0 $calibration_amplitude]}]
if {$c_fixed <= 0} {
    fail "fixed capacitance $c_fixed F from the calibration run is not positive"
}
set knee [expr {$supply - $current_dc * 0.1 / ($current_high - $current_low)}]
set slope [expr {$calibration_current / ($supply - $knee)}]

# A swing under the current-limited one at the calibration frequency means the rails hold it
set limited [expr {8 / $pi * $calibration_current * [interpolate $tank_hz $tank_ohm $calibration_hz]}]
if {$limited >= $calibration_amplitude} {
    set ceiling [expr {$calibration_amplitude / $supply}]
} else {
    set scale [expr {$calibration_amplitude / $limited}]
    set tank_ohm [lmap ohm $tank_ohm {expr {$ohm * $scale}}]
    set ceiling 2.0
}
set t0 [expr {$calibration_t90 - $growth_tau * log($calibration_amplitude / $seed)}]

set parameters [file join $folder vco_model.params]
set handle [open $parameters w]
puts $handle "# VCO model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl from [join $views {, }]"
puts $handle [format "inductance_h %.6g" $inductance]
puts $handle [format "c_fixed_f %.6g" $c_fixed]
puts $handle "c_bank_f [lmap farads $bank_f {format %.6g $farads}]"
puts $handle "varactor_volts $varactor_volts"
puts $handle "varactor_f [lmap farads $varactor_f {format %.6g $farads}]"
puts $handle "varactor_gate_share [lmap share $varactor_share {format %.6g $share}]"
puts $handle [format "core_knee_v %.6g" $knee]
puts $handle [format "core_slope_a_per_v %.6g" $slope]
puts $handle "tank_hz [lmap hz $tank_hz {format %.6g $hz}]"
puts $handle "tank_ohm [lmap ohm $tank_ohm {format %.6g $ohm}]"
puts $handle [format "amplitude_ceiling_vpp_per_v %.6g" $ceiling]
puts $handle [format "startup_t0_s %.6g" $t0]
puts $handle [format "startup_tau_s %.6g" $growth_tau]
close $handle

# WHOLE VCO AT THE TWENTY POINTS
# Each run starts from its own operating point with a differential kick, as the band testbench does
set runs {}
foreach code $codes {
    foreach tuning $tunings {
        set name point_c${code}_v[millivolts $tuning]
        append runs [string map [list SHARE1 [expr {1 - ($code >> 1)}] SHARE0 [expr {1 - ($code & 1)}] \
            TUNE $tuning NAME $name FOLDER $folder GATES $gates] {
let drive1 = supply * SHARE1
let drive0 = supply * SHARE0
alter vb1 dc = $&drive1
alter vb0 dc = $&drive0
alter vtune dc = TUNE
tran 2p 60n
wrdata FOLDER/NAME.txt v(xvco.tp) v(xvco.tn) i(vdd) GATES
}]
    }
}
set deck [string cat $header {
vdd vdd_source 0 {vdd}
vddo vddo_source 0 {vddo}
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vtune tune_source 0 0.55
iseed xvco.tn xvco.tp dc 0 pulse(0 400u 10p 10p 10p 100p 1)
} $whole [string map {PREFIX xvco.} $control] "let supply = @vdd\[dc\]\nsave v(xvco.tp) v(xvco.tn) i(vdd) $gates\n" $runs {
.endc
.end
}]
simulate $folder points $deck

set transistor {}
set settles {}
set drifts {}
foreach code $codes {
    foreach tuning $tunings {
        set name point_c${code}_v[millivolts $tuning]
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
        dict set transistor $code,$tuning [list [dict get $run frequency] $current $swing]
        lappend settles [dict get $run settle]
        lappend drifts [dict get $run drift]
    }
}

# HELD-OUT START-UP
# Code 0 at 0.1 V, where the loop gain is least, from the supply edge with the 1 mV seed
lassign [drives 0] drive1 drive0
set deck [string cat $header [string map [list DRIVE1 $drive1 DRIVE0 $drive0] {
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
vb1 b1_drive 0 DRIVE1
vb0 b0_drive 0 DRIVE0
vtune tune_source 0 0.1
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)=0.1
}] $whole [string map {PREFIX xvco.} $control] [string map [list FOLDER $folder] {
save v(xvco.tp) v(xvco.tn)
tran 5p 150n uic
wrdata FOLDER/startup.txt v(xvco.tp) v(xvco.tn)
.endc
.end
}]]
simulate $folder startup $deck
set path [file join $folder startup.txt]
if {[catch {
    set wave [read_wave $path {v(xvco.tp) v(xvco.tn)} {130e-9 150e-9}]
    set tank [difference [dict get $wave v(xvco.tp)] [dict get $wave v(xvco.tn)]]
    set start [startup [dict get $wave time] $tank 0 150e-9 130e-9 150e-9 0.6]
} message]} {
    fail "start-up run: $message"
}
set startup_t90 [dict get $start t90]

# MODEL IN BOTH SIMULATORS
set points_file [file join $folder points.txt]
set handle [open $points_file w]
foreach code $codes {
    foreach tuning $tunings {
        puts $handle "$code $tuning $supply"
    }
}
close $handle

proc read_model {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^point (\d+) code (\d) vtune (\S+) frequency_hz (\S+) current_a (\S+) amplitude_vpp (\S+)} \
                $line -> index code tuning hz amps swing]} {
            dict set result $index [list $code $tuning $hz $amps $swing]
        }
    }
    if {![regexp -line {^startup_s = (\S+)} $log -> startup] || ![string is double -strict $startup]} {
        error "no start-up delay in the model's output"
    }
    if {[dict size $result] != 20} {
        error "[dict size $result] points in the model's output, 20 expected"
    }
    dict set result startup $startup
    return $result
}

set sources [list [file join $root model vco_model.sv] [file join $root benches model_compare.sv]]
set plusargs [list +parameters=$parameters +points=$points_file]
set icarus [file join $folder model_compare.vvp]
if {[catch {
    exec iverilog -g2012 -o $icarus {*}$sources 2>@1
    set log [exec vvp -n $icarus {*}$plusargs 2>@1]
} message]} {
    fail "model in Icarus: $message"
}
if {[catch {read_model $log} icarus_points]} {
    fail "model in Icarus: $icarus_points"
}
set build [file join $folder verilator]
if {[catch {
    exec verilator --binary --timing -j 1 --top-module model_compare -Mdir $build -o model_compare {*}$sources 2>@1
    set log [exec [file join $build model_compare] {*}$plusargs 2>@1]
} message]} {
    fail "model in Verilator: $message"
}
if {[catch {read_model $log} verilator_points]} {
    fail "model in Verilator: $verilator_points"
}

# COMPARISON
# model_points.txt keeps the twenty points for the tuning-curve plot
set table [open [file join $folder model_points.txt] w]
puts $table "code vtune_v vco_hz model_hz verilator_hz vco_a model_a vco_vpp model_vpp"
set figures {}
set frequency_errors {}
set current_errors {}
set swing_errors {}
set simulator_differences {}
set index 0
foreach code $codes {
    foreach tuning $tunings {
        lassign [dict get $transistor $code,$tuning] hz amps swing
        lassign [dict get $icarus_points $index] - - model_hz model_amps model_swing
        set verilator_hz [lindex [dict get $verilator_points $index] 2]
        set error [expr {100 * ($model_hz - $hz) / $hz}]
        lappend frequency_errors [expr {abs($error)}]
        lappend current_errors [expr {100 * abs($model_amps - $amps) / $amps}]
        lappend swing_errors [expr {100 * abs($model_swing - $swing) / $swing}]
        lappend simulator_differences [expr {100 * abs($verilator_hz - $model_hz) / $model_hz}]
        puts $table [format "%d %.3f %.9e %.9e %.9e %.6e %.6e %.6e %.6e" $code $tuning $hz $model_hz \
            $verilator_hz $amps $model_amps $swing $model_swing]
        set point c${code}_v[millivolts $tuning]
        lappend figures vco_${point}_ghz [expr {$hz * 1e-9}] model_${point}_ghz [expr {$model_hz * 1e-9}] \
            error_${point}_pct $error
        incr index
    }
}
close $table

# The comparison top powers up at its first point, code 0 at 0.1 V
set model_startup [dict get $icarus_points startup]

puts "model against the whole VCO with [join $views {, }]; the buffer, inductor and routing are schematic"
puts [format "freq_error_pct = %.4g" [tcl::mathfunc::max {*}$frequency_errors]]
puts [format "current_error_pct = %.4g" [tcl::mathfunc::max {*}$current_errors]]
puts [format "amplitude_error_pct = %.4g" [tcl::mathfunc::max {*}$swing_errors]]
puts [format "simulator_difference_pct = %.4g" [tcl::mathfunc::max {*}$simulator_differences]]
puts [format "settle_mv = %.4g" [expr {[tcl::mathfunc::max {*}$settles] * 1e3}]]
puts [format "drift_mhz = %.4g" [expr {[tcl::mathfunc::max {*}$drifts] * 1e-6}]]
puts [format "c_fixed_ff = %.4g" [expr {$c_fixed * 1e15}]]
puts [format "bank_step_ff = %.4g" [expr {([lindex $bank_f 0] - [lindex $bank_f 3]) / 3 * 1e15}]]
puts [format "varactor_span_ff = %.4g" [expr {([varactor_average 0.1 $calibration_amplitude] - [varactor_average 1.0 $calibration_amplitude]) * 1e15}]]
puts [format "calibration_ghz = %.5g" [expr {$calibration_hz * 1e-9}]]
puts [format "calibration_mvpp = %.4g" [expr {$calibration_amplitude * 1e3}]]
puts [format "calibration_ma = %.4g" [expr {$calibration_current * 1e3}]]
puts [format "growth_tau_ns = %.4g" [expr {$growth_tau * 1e9}]]
puts [format "startup_vco_ns = %.4g" [expr {$startup_t90 * 1e9}]]
puts [format "startup_model_ns = %.4g" [expr {$model_startup * 1e9}]]
puts [format "startup_error_ns = %.4g" [expr {($model_startup - $startup_t90) * 1e9}]]
foreach {name number} $figures {
    puts [format "%s = %.6g" $name $number]
}
