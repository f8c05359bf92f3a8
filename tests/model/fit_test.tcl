set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas wave.tcl]
set model_fits_only 1
source [file join $root benches model.tcl]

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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ENVELOPES
# A sine whose swing holds at the seed until t_delay, then limits as
# dA/dt = (A/tau)(1 - A^2/A_final^2), on the benches' 2 ps step
proc synthetic {tau t_delay final {seed 1e-3} {hz 5e9} {stop 60e-9}} {
    set times {}
    set values {}
    set ratio [expr {pow($final / $seed, 2) - 1}]
    for {set i 0} {$i * 2e-12 <= $stop} {incr i} {
        set t [expr {$i * 2e-12}]
        if {$t <= $t_delay} {
            set swing $seed
        } else {
            set swing [expr {$final / sqrt(1 + $ratio * exp(-2 * ($t - $t_delay) / $tau))}]
        }
        lappend times $t
        lappend values [expr {0.5 * $swing * sin(2 * acos(-1) * $hz * $t)}]
    }
    list $times $values
}

# The bench's own steps on a record: t90 and final swing, tau, then t0
proc fit_record {times values stop} {
    set start [startup $times $values 0 $stop [expr {$stop - 20e-9}] $stop 0.6]
    set final [dict get $start final]
    set tau [growth_tau [envelope $times $values 0 $stop] 1e-3 $final]
    list $tau [startup_offset [dict get $start t90] $tau $final 1e-3] $final
}

# Two time constants and delays, so that a fit that returns a constant fails one of them
foreach {name tau t_delay} {fast 0.5e-9 2e-9 slow 1.5e-9 5e-9} {
    lassign [synthetic $tau $t_delay 2.0] times values
    if {[catch {fit_record $times $values 60e-9} fit]} {
        report envelope_$name "no fit: $fit"
        continue
    }
    lassign $fit fitted_tau fitted_t0 final
    set problem ""
    if {![near $fitted_tau $tau [expr {0.02 * $tau}]]} {
        set problem [format "tau %.4g ns, %.4g ns expected" [expr {$fitted_tau * 1e9}] [expr {$tau * 1e9}]]
    } elseif {![near $fitted_t0 $t_delay 0.1e-9]} {
        set problem [format "t0 %.4g ns, %.4g ns expected" [expr {$fitted_t0 * 1e9}] [expr {$t_delay * 1e9}]]
    } elseif {![near $final 2.0 0.01]} {
        set problem [format "final swing %.4g Vpp, 2 Vpp expected" $final]
    }
    puts [format "envelope %s: tau %.4g ns, t0 %.4g ns" $name [expr {$fitted_tau * 1e9}] [expr {$fitted_t0 * 1e9}]]
    report envelope_$name $problem
}

# A record that never grows, and one that grows within three cycles, must not fit
lassign [synthetic 0.5e-9 2e-9 1e-3] times values
report envelope_flat [expr {[catch {growth_tau [envelope $times $values 0 60e-9] 1e-3 1e-3}] ? "" : "a flat record gave a time constant"}]
lassign [synthetic 0.05e-9 2e-9 2.0] times values
report envelope_too_fast [expr {[catch {growth_tau [envelope $times $values 0 60e-9] 1e-3 2.0}] ? "" : "a record with no growth cycles gave a time constant"}]

# CLOSED FORMS
# G = (2 R C / tau + 1) / R with R = 400 ohm, C = 500 fF and tau = 0.5 ns is 4.5 mS
set conductance [pair_conductance_fit 0.5e-9 400.0 500e-15]
report conductance [expr {[near $conductance 4.5e-3 1e-12] ? "" : "G $conductance S, 4.5 mS expected"}]

# A 2 ns lag at a loop gain of 2 is a bias time constant of 1 ns, and a gain of one is refused
set bias_tau [bias_tau_fit 2e-9 2.0]
report bias_tau [expr {[near $bias_tau 1e-9 1e-18] ? "" : "tau_b $bias_tau s, 1 ns expected"}]
report bias_tau_no_gain [expr {[catch {bias_tau_fit 2e-9 1.0}] ? "" : "a loop gain of one gave a time constant"}]

# Pairs' conductance 3 mS at 0.8 V and 4 mS at 1.2 V scale a fitted 8 mS by 5 mS/V
set per_volt [conductance_per_volt 8e-3 0.8 3e-3 1.2 4e-3]
report conductance_per_volt [expr {[near $per_volt 5e-3 1e-12] ? "" : "$per_volt S/V, 5 mS/V expected"}]

# Loop gains 0.9 at 0.8 V and 1.5 at 1.2 V reach one at 0.8667 V
set level [unity_supply 0.8 0.9 1.2 1.5]
report unity_supply [expr {[near $level [expr {1.2 - 0.5 * 0.4 / 0.6}] 1e-12] ? "" : "$level V, 0.8667 V expected"}]
report unity_supply_no_gain [expr {[catch {unity_supply 0.8 0.5 1.2 0.9}] ? "" : "a loop gain under one gave a supply"}]

# 2.0 mA at 2.0 Vpp and 1.9 mA at 2.1 Vpp at 1.2 V with 4 mA/V: -1 mA/Vpp and a 0.2 V knee
lassign [current_fit 1.2 4e-3 2.0 2.0e-3 2.1 1.9e-3] knee per_vpp
report current_fit [expr {[near $knee 0.2 1e-9] && [near $per_vpp -1e-3 1e-12] ? "" : "knee $knee V, $per_vpp A/Vpp"}]

# 2.0 mA at 2.0 Vpp and 2.5 mA at 2.2 Vpp, 0.1 V apart, with -1 mA/Vpp: 7 mA/V
set slope [running_slope -1e-3 2.0 2.0e-3 2.2 2.5e-3 0.1]
report running_slope [expr {[near $slope 7e-3 1e-12] ? "" : "$slope A/V, 7 mA/V expected"}]
report running_slope_falling [expr {[catch {running_slope 0 2.0 2.0e-3 2.0 1.9e-3 0.1}] ? "" : "a falling current gave a slope"}]

# Start-up error over max(20%, 3 ns): 2 ns on 12 ns is 66.7%, and 10 ns on 40 ns is 125%
foreach {model vco expected} {10e-9 12e-9 66.6667 14e-9 12e-9 66.6667 50e-9 40e-9 125.0} {
    set error [startup_error_pct $model $vco]
    report startup_error_[expr {round($model * 1e9)}]_[expr {round($vco * 1e9)}] \
        [expr {[near $error $expected 1e-3] ? "" : "$error %, $expected % expected"}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
