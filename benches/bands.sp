Bands: frequency at both tuning extremes in every code
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice

* SOURCES
* Each inverter input takes the inverse of its bit
vdd vdd_source 0 {vdd}
vddo vddo_source 0 {vddo}
vb1 b1_drive 0 0
vb0 b0_drive 0 {vdd}
vtune tune_source 0 0.55

* VCO AND HARNESS
xharness vdd_source vddo_source b1_drive b0_drive tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco

* SEED
* A differential kick right after the operating point, leaving the common mode where it settled
iseed xvco.tn xvco.tp dc 0 pulse(0 400u 10p 10p 10p 100p 1)
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
* AC-COUPLED NODES
* Each node and its bias node, as meas/settling.tcl reads them in bias_pairs; change both together.
set core = ( v(xvco.xcore.gate_n1) v(xvco.xcore.bias_n) v(xvco.xcore.gate_n2) v(xvco.xcore.gate_p1) v(xvco.xcore.bias_p) v(xvco.xcore.gate_p2) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) )
set bank = ( v(xvco.xbank.cell0_p) v(xvco.xbank.plate_bias0) v(xvco.xbank.cell0_n) v(xvco.xbank.cell1_p) v(xvco.xbank.plate_bias1) v(xvco.xbank.cell1_n) v(xvco.xbank.cell2_p) v(xvco.xbank.cell2_n) )
set buffer = ( v(xvco.xbuffer.gate_p) v(xvco.ct) v(xvco.xbuffer.gate_n) )
set gates = ( $core $bank $buffer )
let supply = @vdd[dc]
save v(xvco.tp) v(xvco.tn) $gates

* KIT VARICAP SUBSTRATE DIODE
* Its card has a 0.1 V built-in potential, which ngspice's default temperature update drives
* below zero above about 50 C and stops the run. The card's cta only acts with tlevc=1.
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 0 AT 0.1 V
alter vb1 dc = $&supply
alter vb0 dc = $&supply
alter vtune dc = 0.1
tran 2p 60n
wrdata band_c0_lo.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
* Each run solves its operating point from scratch. Solved after an earlier transient of the same
* circuit, it came out with ct far outside the rails (-0.89 V at slow_hot, 2.10 V at slow_cold)
* and tp 2.5 V away from ct, which the inductor cannot hold at DC. reset drops the save list and
* the varicap fix, so both are set again.
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 0 AT 1.0 V
alter vb1 dc = $&supply
alter vb0 dc = $&supply
alter vtune dc = 1.0
tran 2p 60n
wrdata band_c0_hi.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 1 AT 0.1 V
alter vb1 dc = $&supply
alter vb0 dc = 0
alter vtune dc = 0.1
tran 2p 60n
wrdata band_c1_lo.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 1 AT 1.0 V
alter vb1 dc = $&supply
alter vb0 dc = 0
alter vtune dc = 1.0
tran 2p 60n
wrdata band_c1_hi.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 2 AT 0.1 V
alter vb1 dc = 0
alter vb0 dc = $&supply
alter vtune dc = 0.1
tran 2p 60n
wrdata band_c2_lo.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 2 AT 1.0 V
alter vb1 dc = 0
alter vb0 dc = $&supply
alter vtune dc = 1.0
tran 2p 60n
wrdata band_c2_hi.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 3 AT 0.1 V
alter vb1 dc = 0
alter vb0 dc = 0
alter vtune dc = 0.1
tran 2p 60n
wrdata band_c3_lo.txt v(xvco.tp) v(xvco.tn) $gates

* FRESH START
reset
save v(xvco.tp) v(xvco.tn) $gates
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* CODE 3 AT 1.0 V
alter vb1 dc = 0
alter vb0 dc = 0
alter vtune dc = 1.0
tran 2p 60n
wrdata band_c3_hi.txt v(xvco.tp) v(xvco.tn) $gates
.endc
.end
