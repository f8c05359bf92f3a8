Core alone: tank swing with the lumped inductor and a fixed MIM load
.include $ROOT/cells/vco_inductor.spice

* SUPPLY
vdd vdd_source 0 {vdd}
rdd vdd_source vdd_pin 0.2

* CORE AND TANK
* 17.85 x 17.85 um of cap_cmim is about 480 fF, which stands in for the varactor and bank
xcore tp tn ct vdd_pin 0 vco_core
xinductor tp tn ct vco_inductor
xload tp tn cap_cmim w=17.85u l=17.85u

* SEED
* A differential kick right after the operating point, leaving the common mode where it settled
iseed tn tp dc 0 pulse(0 400u 10p 10p 10p 100p 1)
.options method=gear reltol=1e-4
.save v(tp) v(tn) i(vdd)

.control
set num_threads=1
tran 2p 40n
let differential = v(tp) - v(tn)
let supply_current = -i(vdd)
meas tran top max differential from=35n to=40n
meas tran bottom min differential from=35n to=40n
meas tran ten_periods trig differential val=0 rise=1 td=35n targ differential val=0 rise=11 td=35n
meas tran current avg supply_current from=35n to=40n
let swing = 1000 * (top - bottom)
let frequency = 10 / ten_periods / 1e9
let core = 1000 * current
echo "swing_mvpp = $&swing"
echo "f_ghz = $&frequency"
echo "core_ma = $&core"
.endc
.end
