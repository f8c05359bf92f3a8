Start-up from a 100 ps supply edge with a 1 mV differential seed, code 0 at 0.1 V
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice
.param vt=0.1

* SUPPLIES
* The operating point takes the DC value, the transient the edge from zero
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
rdd vdd_source vdd_pin 0.2
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
rddo vddo_source vddo_pin 0.2
vlogic logic 0 {vdd}

* CONTROLS
* Code 0: both inverter inputs high, both bits low
xinv1 b1 logic logic 0 sg13g2_inv_1
xinv0 b0 logic logic 0 sg13g2_inv_1
vtune tune_source 0 {vt}
xfilter tune_source vtune 0 tune_filter

* VCO AND LOADS
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
xloadp outp 0 divider_input
xloadn outn 0 divider_input

* PROBE
* Differential AC current into the tank for the small-signal loop gain; it carries no DC
iprobe xvco.tn xvco.tp dc 0 ac 1

* The loop filter has long settled at the edge, so its capacitor starts at VTUNE
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)={vt}
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KIT VARICAP SUBSTRATE DIODE
* Its card has a 0.1 V built-in potential, which ngspice's default temperature update drives
* below zero above about 50 C and stops the run. The card's cta only acts with tlevc=1.
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* SMALL-SIGNAL LOOP GAIN
* Re(Y) of the whole tank at resonance is G_tank - G_core, and G_core = (gmn + gmp)/2
op
let g_core = (@n.xvco.xcore.xmn1.nsg13_lv_nmos[gm] + @n.xvco.xcore.xmp1.nsg13_lv_pmos[gm]) / 2
set g_core_value = $&g_core
ac lin 401 3g 7g
let y = 1 / (v(xvco.tp) - v(xvco.tn))
let b = imag(y)
let g = real(y)
meas ac f_resonance when b=0 cross=1
meas ac g_total find g when b=0 cross=1
let loop_gain = $g_core_value / ($g_core_value + g_total)
echo "loop_gain = $&loop_gain"

* POWER-UP
save v(xvco.tp) v(xvco.tn)
tran 5p 300n uic
wrdata startup.txt v(xvco.tp) v(xvco.tn)
.endc
.end
