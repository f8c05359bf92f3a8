# Phase noise at 1 MHz from the carrier, an estimate: ngspice has no periodic noise analysis,
# so the tank noise current comes from .noise at the operating point and is shaped by the
# tank alone, L = S_i / (4 C^2 (2 pi df)^2 A^2) with A the differential peak amplitude. The
# baseband noise on the varactor gates is added through the local tuning gain.

set root [pwd]
set folder $env(SIGNOFF_DIR)
set offset 1e6
set inductance 2.0e-9

source [file join [file dirname [info script]] tank.tcl]

# TESTBENCH
# Code 2 at 0.55 V, mid-band
set fixture [string map [list ROOT $root] {
.include ROOT/cells/vco.spice
.include ROOT/benches/fixture.spice
vdd vdd_source 0 {vdd}
vddo vddo_source 0 {vddo}
vb1 b1_drive 0 0
vb0 b0_drive 0 {vdd}
vtune tune_source 0 0.55
xharness vdd_source vddo_source b1_drive b0_drive tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
iprobe xvco.tn xvco.tp dc 0 ac 1
.options method=gear reltol=1e-4
}]
set header "* phase noise estimate\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$fixture"

# The kit varicap's substrate diode takes tlevc=1 in both decks, as in the plain benches.
set control {
.control
set num_threads=1
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end
}

# SMALL-SIGNAL TANK AND NOISE
# The tank conductance is the whole circuit's Re(Y) with the pairs' own negative conductance taken off
if {[catch {pair_conductance $env(SIGNOFF_NETLIST)} pairs]} {
    fail $pairs
}
set log [simulate $folder tank [string map [list PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1] \
    OFFSET_LOW [expr {0.99 * $offset}] OFFSET_HIGH [expr {1.01 * $offset}]] [string cat $header $control {
op
PAIRS_OP
ac lin 801 3g 7g
PAIRS_AC
let y = 1 / (v(xvco.tp) - v(xvco.tn))
let b = imag(y)
let g = real(y)
meas ac f_tank when b=0 cross=1
meas ac g_total find g when b=0 cross=1
meas ac g_core find g_pairs when b=0 cross=1
let g_tank = g_core + g_total
echo "tank_g = $&g_tank"
noise v(xvco.tp, xvco.tn) iprobe lin 3 4.99g 5.01g
setplot noise1
let density = inoise_spectrum[1]
echo "noise_current = $&density"
noise v(xvco.xvaractor.gate_p) iprobe lin 3 OFFSET_LOW OFFSET_HIGH
setplot noise3
let gate_p_density = onoise_spectrum[1]
echo "gate_p_noise = $&gate_p_density"
noise v(xvco.xvaractor.gate_n) iprobe lin 3 OFFSET_LOW OFFSET_HIGH
setplot noise5
let gate_n_density = onoise_spectrum[1]
echo "gate_n_noise = $&gate_n_density"
.endc
.end
}]]]
set f_tank [value $log f_tank]
set g_tank [value $log tank_g]
set noise_current [value $log noise_current]
set gate_noise [expr {pow([value $log gate_p_noise], 2) + pow([value $log gate_n_noise], 2)}]

# LOCAL TUNING GAIN
# Small-signal resonance 50 mV either side of the tuning point. Each varactor gate acts as VTUNE
# with its sign reversed on half the varicaps, so each gate carries half this gain.
set tuning {}
foreach volts {0.5 0.6} {
    set log [simulate $folder tune_$volts [string map [list PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1] TUNE $volts] [string cat $header $control {
alter vtune dc = TUNE
op
PAIRS_OP
ac lin 801 3g 7g
PAIRS_AC
let b = imag(1 / (v(xvco.tp) - v(xvco.tn)))
meas ac f_tank when b=0 cross=1
.endc
.end
}]]]
    lappend tuning [value $log f_tank]
}
set gain [expr {([lindex $tuning 1] - [lindex $tuning 0]) / 0.1}]

# AMPLITUDE
# From the operating point with a differential kick, as in the steady bench, and over its window
set log [simulate $folder swing [string cat $header {
iseed xvco.tn xvco.tp dc 0 pulse(0 400u 10p 10p 10p 100p 1)
} $control {
save v(xvco.tp) v(xvco.tn)
tran 2p 40n
let vd = v(xvco.tp) - v(xvco.tn)
meas tran swing pp vd from=35n to=40n
.endc
.end
}]]
set amplitude [expr {[value $log swing] / 2.0}]

# ESTIMATE
if {$g_tank <= 0 || $noise_current <= 0 || $amplitude <= 0 || $gain <= 0 || $gate_noise <= 0} {
    fail "tank conductance $g_tank S, noise $noise_current A/rtHz, amplitude $amplitude V, tuning gain\
        $gain Hz/V and gate noise $gate_noise V2/Hz must all be positive"
}
set pi [expr {acos(-1)}]
set capacitance [expr {1.0 / (pow(2 * $pi * $f_tank, 2) * $inductance)}]
set quality [expr {2 * $pi * $f_tank * $capacitance / $g_tank}]
set density [expr {pow($noise_current, 2)}]
set ratio [expr {$density / (4 * pow($capacitance, 2) * pow(2 * $pi * $offset, 2) * pow($amplitude, 2))}]

# Baseband noise on the varactor gates, mostly their bias resistors, frequency-modulates the
# carrier: S_f = (K/2)^2 (S_gate_p + S_gate_n) and L = S_f / (2 df^2).
set gate_ratio [expr {pow($gain / 2.0, 2) * $gate_noise / (2 * pow($offset, 2))}]
puts [format "tuning_mhz_per_v = %.4g" [expr {$gain * 1e-6}]]
puts [format "gate_noise_nv_per_rthz = %.4g" [expr {sqrt($gate_noise / 2.0) * 1e9}]]
puts [format "pn_tank_dbc = %.4g" [expr {10 * log10($ratio)}]]
puts [format "pn_gate_dbc = %.4g" [expr {10 * log10($gate_ratio)}]]
set ratio [expr {$ratio + $gate_ratio}]
puts [format "tank_q = %.4g" $quality]
puts [format "tank_ff = %.4g" [expr {$capacitance * 1e15}]]
puts [format "noise_pa_per_rthz = %.4g" [expr {$noise_current * 1e12}]]
puts [format "amplitude_mv = %.4g" [expr {$amplitude * 1e3}]]
puts [format "pn_1mhz_dbc = %.4g" [expr {10 * log10($ratio)}]]
