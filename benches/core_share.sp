Core share of the tank: capacitance that the core adds across tp and tn, averaged over a 2 Vpp swing

* DRIVE
* 2 Vpp differential at 5 GHz through 1 ohm on each side. Two 100 kohm resistors hold ct at the
* tank common mode, as the centre tap does in the VCO, and carry no quadrature current.
vp drive_p 0 dc {vdd/2} sin({vdd/2} 0.5 5e9)
vn drive_n 0 dc {vdd/2} sin({vdd/2} -0.5 5e9)
rp drive_p tp 1
rn drive_n tn 1
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
xcore tp tn ct vdd 0 vco_core
rcentre_p tp ct 100k
rcentre_n tn ct 100k
.options method=gear reltol=1e-4

.control
set num_threads=1
let omega = 2*pi*5e9

* Fundamental of the current over ten whole cycles after 25 ns, when the core gates have settled
tran 1p 27n 25n 1p
linearize v(tp) v(tn) i(vp) i(vn)
let last = length(time) - 1
let phase = omega*time
let current = (-i(vp) + i(vn))/2
let charge_v = integ((v(tp) - v(tn))*sin(phase))
let charge_c = integ(current*cos(phase))
let core = (charge_c[last] - charge_c[0])/(charge_v[last] - charge_v[0])/omega*1e15
echo "core_ff = $&core"
.endc
.end
