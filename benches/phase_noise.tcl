# Phase noise at 1 MHz from the carrier, an estimate: ngspice has no periodic noise analysis,
# so the tank noise current comes from .noise at the operating point and is shaped by the
# tank alone, L = S_i / (4 C^2 (2 pi df)^2 A^2) with A the differential peak amplitude.

set root [pwd]
set folder $env(SIGNOFF_DIR)
set offset 1e6
set inductance 2.0e-9

proc fail {message} {
    puts stderr "phase_noise: $message"
    exit 1
}

proc simulate {folder name body} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle $body
    close $handle
    if {[catch {exec ngspice -b $deck > [file join $folder $name.log] 2>@1} message]} {
        fail "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set handle [open [file join $folder $name.log]]
    set log [read $handle]
    close $handle
    return $log
}

proc value {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        fail "no number for $name in the ngspice log"
    }
    return $number
}

# TESTBENCH
# The kit varicap's substrate diode takes tlevc=1 in both decks, as in the plain benches.
set fixture [string map [list ROOT $root] {
.include ROOT/cells/vco.spice
.include ROOT/benches/fixture.spice
vdd vdd_source 0 {vdd}
rdd vdd_source vdd_pin 0.2
vddo vddo_source 0 {vddo}
rddo vddo_source vddo_pin 0.2
vlogic logic 0 {vdd}
* Code 2 at 0.55 V, mid-band
xinv1 b1 0 logic 0 sg13g2_inv_1
xinv0 b0 logic logic 0 sg13g2_inv_1
vtune tune_source 0 0.55
xfilter tune_source vtune 0 tune_filter
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
xloadp outp 0 divider_input
xloadn outn 0 divider_input
iprobe xvco.tn xvco.tp dc 0 ac 1
.options method=gear reltol=1e-4
}]
set header "* phase noise estimate\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$fixture"

# SMALL-SIGNAL TANK AND NOISE
set log [simulate $folder tank [string cat $header {
.control
set num_threads=1
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end
op
let g_core = (@n.xvco.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xvco.xcore.xmp1.nsg13_lv_pmos[gm]) / 2
set g_core_value = $&g_core
ac lin 801 3g 7g
let y = 1 / (v(xvco.tp) - v(xvco.tn))
let b = imag(y)
let g = real(y)
meas ac f_tank when b=0 cross=1
meas ac g_total find g when b=0 cross=1
let g_tank = $g_core_value + g_total
echo "tank_g = $&g_tank"
noise v(xvco.tp, xvco.tn) iprobe lin 3 4.99g 5.01g
setplot noise1
let density = inoise_spectrum[1]
echo "noise_current = $&density"
.endc
.end
}]]
set f_tank [value $log f_tank]
set g_tank [value $log tank_g]
set noise_current [value $log noise_current]

# AMPLITUDE
set log [simulate $folder swing [string cat $header {
.ic v(xvco.tp)={0.47*vdd+0.025} v(xvco.tn)={0.47*vdd-0.025}
.control
set num_threads=1
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end
save v(xvco.tp) v(xvco.tn)
tran 2p 12n
let vd = v(xvco.tp) - v(xvco.tn)
meas tran swing pp vd from=8n to=12n
.endc
.end
}]]
set amplitude [expr {[value $log swing] / 2.0}]

# ESTIMATE
if {$g_tank <= 0 || $noise_current <= 0 || $amplitude <= 0} {
    fail "tank conductance $g_tank S, noise $noise_current A/rtHz and amplitude $amplitude V must all be positive"
}
set pi [expr {acos(-1)}]
set capacitance [expr {1.0 / (pow(2 * $pi * $f_tank, 2) * $inductance)}]
set quality [expr {2 * $pi * $f_tank * $capacitance / $g_tank}]
set density [expr {pow($noise_current, 2)}]
set ratio [expr {$density / (4 * pow($capacitance, 2) * pow(2 * $pi * $offset, 2) * pow($amplitude, 2))}]
puts [format "tank_q = %.4g" $quality]
puts [format "tank_ff = %.4g" [expr {$capacitance * 1e15}]]
puts [format "noise_pa_per_rthz = %.4g" [expr {$noise_current * 1e12}]]
puts [format "amplitude_mv = %.4g" [expr {$amplitude * 1e3}]]
puts [format "pn_1mhz_dbc = %.4g" [expr {10 * log10($ratio)}]]
