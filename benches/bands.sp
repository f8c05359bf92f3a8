Bands: frequency at both tuning extremes in every code
.include $ROOT/cells/vco.spice
.include $ROOT/benches/fixture.spice
.param vt=0.55 code1=1 code0=0 dvdd=0

* SUPPLIES
vdd vdd_source 0 {vdd+dvdd}
rdd vdd_source vdd_pin 0.2
vddo vddo_source 0 {vddo+dvdd}
rddo vddo_source vddo_pin 0.2
vlogic logic 0 {vdd+dvdd}

* CONTROLS
* Band code through kit inverters, each fed the inverse of the bit it drives
vb1 b1_drive 0 {(vdd+dvdd)*(1-code1)}
vb0 b0_drive 0 {(vdd+dvdd)*(1-code0)}
xinv1 b1 b1_drive logic 0 sg13g2_inv_1
xinv0 b0 b0_drive logic 0 sg13g2_inv_1
vtune tune_source 0 {vt}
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

* CODE 0 AT 0.1 V
alterparam vt=0.1
alterparam code1=0
alterparam code0=0
reset
tran 2p 12n
wrdata band_c0_lo.txt v(xvco.tp) v(xvco.tn)

* CODE 0 AT 1.0 V
alterparam vt=1.0
alterparam code1=0
alterparam code0=0
reset
tran 2p 12n
wrdata band_c0_hi.txt v(xvco.tp) v(xvco.tn)

* CODE 1 AT 0.1 V
alterparam vt=0.1
alterparam code1=0
alterparam code0=1
reset
tran 2p 12n
wrdata band_c1_lo.txt v(xvco.tp) v(xvco.tn)

* CODE 1 AT 1.0 V
alterparam vt=1.0
alterparam code1=0
alterparam code0=1
reset
tran 2p 12n
wrdata band_c1_hi.txt v(xvco.tp) v(xvco.tn)

* CODE 2 AT 0.1 V
alterparam vt=0.1
alterparam code1=1
alterparam code0=0
reset
tran 2p 12n
wrdata band_c2_lo.txt v(xvco.tp) v(xvco.tn)

* CODE 2 AT 1.0 V
alterparam vt=1.0
alterparam code1=1
alterparam code0=0
reset
tran 2p 12n
wrdata band_c2_hi.txt v(xvco.tp) v(xvco.tn)

* CODE 3 AT 0.1 V
alterparam vt=0.1
alterparam code1=1
alterparam code0=1
reset
tran 2p 12n
wrdata band_c3_lo.txt v(xvco.tp) v(xvco.tn)

* CODE 3 AT 1.0 V
alterparam vt=1.0
alterparam code1=1
alterparam code0=1
reset
tran 2p 12n
wrdata band_c3_hi.txt v(xvco.tp) v(xvco.tn)
.endc
.end
