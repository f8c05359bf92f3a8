Supply pushing at mid-band, supply 50 mV either side of the corner
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES
vdd vdd_source 0 {vdd}
rdd vdd_source vdd_pin 0.2
vddo vddo_source 0 {vddo}
rddo vddo_source vddo_pin 0.2
vlogic logic 0 {vdd}

* CONTROLS
* Band code through kit inverters, each fed the inverse of the bit it drives
vb1 b1_drive 0 0
vb0 b0_drive 0 {vdd}
xinv1 b1 b1_drive logic 0 sg13g2_inv_1
xinv0 b0 b0_drive logic 0 sg13g2_inv_1
vtune tune_source 0 0.55
xfilter tune_source vtune 0 tune_filter

* VCO AND LOADS
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco
xloadp outp 0 divider_input
xloadn outn 0 divider_input

* Seed the tank with 50 mV differential about its common mode, so the run starts from a settled bias
.ic v(xvco.tp)={0.47*vdd+0.025} v(xvco.tn)={0.47*vdd-0.025}
.options method=gear reltol=1e-4
.save v(xvco.tp) v(xvco.tn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let supply_out = @vddo[dc]

* KIT VARICAP SUBSTRATE DIODE
* Its card has a 0.1 V built-in potential, which ngspice's default temperature update drives
* below zero above about 50 C and stops the run. The card's cta only acts with tlevc=1.
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end
* SUPPLY 50 MV LOW
let moved = supply - 0.05
let moved_out = supply_out - 0.05
alter vdd dc = $&moved
alter vddo dc = $&moved_out
alter vlogic dc = $&moved
alter vb0 dc = $&moved
tran 2p 12n
wrdata push_lo.txt v(xvco.tp) v(xvco.tn)
* SUPPLY 50 MV HIGH
let moved = supply + 0.05
let moved_out = supply_out + 0.05
alter vdd dc = $&moved
alter vddo dc = $&moved_out
alter vlogic dc = $&moved
alter vb0 dc = $&moved
tran 2p 12n
wrdata push_hi.txt v(xvco.tp) v(xvco.tn)
.endc
.end
