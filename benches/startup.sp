Start-up from a 100 ps supply edge with a 1 mV differential seed, code 0 at 0.1 V
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice
.param vt=0.1

* SOURCES
* The operating point takes the DC value, the transient the edge from zero.
* Code 0: both inverter inputs tied to the supply, so both bits are low.
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
vtune tune_source 0 {vt}

* VCO AND HARNESS
xharness vdd_source vddo_source vdd_source vdd_source tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco

* The loop filter has long settled at the edge, so its capacitor starts at VTUNE
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)={vt}
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )

* KIT VARICAP SUBSTRATE DIODE
* Its card has a 0.1 V built-in potential, which ngspice's default temperature update drives
* below zero above about 50 C and stops the run. The card's cta only acts with tlevc=1.
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* POWER-UP
save v(xvco.tp) v(xvco.tn) v(vdd_source)
tran 5p 300n uic
wrdata startup.txt v(xvco.tp) v(xvco.tn) v(vdd_source)
.endc
.end
