# Small-signal loop gain at start-up, code 0 at 0.1 V: the pairs' negative conductance over the
# conductance of everything else on the tank, both at the tank's resonance.

set root [pwd]
set folder $env(SIGNOFF_DIR)
source [file join [file dirname [info script]] tank.tcl]

if {[catch {pair_conductance $env(SIGNOFF_NETLIST)} pairs]} {
    fail $pairs
}

# TESTBENCH
# Code 0: both inverter inputs on the supply, so both bits are low
set deck [string map [list ROOT $root PAIRS_OP [lindex $pairs 0] PAIRS_AC [lindex $pairs 1]] {* loop gain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ROOT/cells/vco.spice
.include ROOT/benches/fixture.spice
vdd vdd_source 0 {vdd}
vddo vddo_source 0 {vddo}
vtune tune_source 0 0.1
xharness vdd_source vddo_source vdd_source vdd_source tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
iprobe xvco.tn xvco.tp dc 0 ac 1
.options method=gear reltol=1e-4

.control
set num_threads=1
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end
op
PAIRS_OP
ac lin 401 3g 7g
PAIRS_AC
let y = 1 / (v(xvco.tp) - v(xvco.tn))
let b = imag(y)
let g = real(y)
meas ac f_resonance when b=0 cross=1
meas ac g_total find g when b=0 cross=1
meas ac g_core find g_pairs when b=0 cross=1
let loop_gain = g_core / (g_core + g_total)
let g_tank_ms = 1000 * (g_core + g_total)
let g_core_ms = 1000 * g_core
echo "loop_gain = $&loop_gain"
echo "g_tank_ms = $&g_tank_ms"
echo "g_core_ms = $&g_core_ms"
.endc
.end
}]
set deck [string map [list {$SIGNOFF_HEADER} $env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $env(SIGNOFF_NETLIST)] $deck]

set log [simulate $folder loop_gain $deck]
foreach name {loop_gain g_tank_ms g_core_ms} {
    puts [format "%s = %.4g" $name [value $log $name]]
}
puts [format "f_resonance_ghz = %.4g" [expr {[value $log f_resonance] * 1e-9}]]
