Oxide stress: start-up from a 100 ps supply edge in code 3 at 1.0 V, then band-code changes while oscillating
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice
.param vt=1.0

* SOURCES
* Code 3 from the edge, code 0 from 40 ns and code 3 again from 55 ns. The inverter inputs take
* the inverse of each bit, so code 3 has both at 0 V. The band code is a static level, so its
* drivers get 1 ns edges; a 100 ps edge kicks a kit inverter's output about 30 mV past its rail.
vdd vdd_source 0 dc {vdd} pwl(0 0 100p {vdd})
vddo vddo_source 0 dc {vddo} pwl(0 0 100p {vddo})
vb1 b1_drive 0 dc 0 pwl(0 0 40n 0 41n {vdd} 55n {vdd} 56n 0)
vb0 b0_drive 0 dc 0 pwl(0 0 40n 0 41n {vdd} 55n {vdd} 56n 0)
vtune tune_source 0 {vt}

* VCO AND HARNESS
xharness vdd_source vddo_source b1_drive b0_drive tune_source vdd_pin vddo_pin b1 b0 vtune outp outn 0 vco_harness
xvco vdd_pin vddo_pin 0 vtune b1 b0 outp outn vco

* The loop filter has long settled at the edge, so its capacitor starts at VTUNE
.ic v(xvco.tp)=0.5m v(xvco.tn)=-0.5m v(vtune)={vt}
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )

* TERMINALS OF EVERY SG13_LV DEVICE
* The columns that meas/stress.tcl reads in its device table; change both together.
set nodes = ( v(xvco.tp) v(xvco.tn) v(xvco.ct) v(vdd_pin) v(b0) v(b1) v(outp) v(outn) )
set core = ( v(xvco.xcore.sn) v(xvco.xcore.sp) v(xvco.xcore.gate_n1) v(xvco.xcore.gate_n2) v(xvco.xcore.gate_p1) v(xvco.xcore.gate_p2) v(xvco.xcore.bias_n) v(xvco.xcore.bias_p) )
set bank = ( v(xvco.xbank.bit0) v(xvco.xbank.bit1) v(xvco.xbank.gate0) v(xvco.xbank.gate1) v(xvco.xbank.plate_bias0) v(xvco.xbank.plate_bias1) v(xvco.xbank.cell0_p) v(xvco.xbank.cell0_n) v(xvco.xbank.cell1_p) v(xvco.xbank.cell1_n) v(xvco.xbank.cell2_p) v(xvco.xbank.cell2_n) )
set buffer = ( v(xvco.xbuffer.sp) v(xvco.xbuffer.sn) v(xvco.xbuffer.gate_p) v(xvco.xbuffer.gate_n) )
save $nodes $core $bank $buffer

* KIT VARICAP SUBSTRATE DIODE
* Its card has a 0.1 V built-in potential, which ngspice's default temperature update drives
* below zero above about 50 C and stops the run. The card's cta only acts with tlevc=1.
foreach pair $pairs
  altermod xvco.xvaractor.xpair{$pair}:dsubw tlevc=1
end

* POWER-UP AND CODE CHANGES
tran 2p 70n uic
wrdata stress.txt $nodes $core $bank $buffer
.endc
.end
