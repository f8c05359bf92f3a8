Bank alone: tank capacitance in every code with a 2 Vpp differential drive at 5 GHz
.include $ROOT/cells/vco_bank.spice
.param bit0=0 bit1=0

* DRIVE
* 2 Vpp differential about mid-rail, through 1 ohm on each side
vp drive_p 0 dc {vdd/2} sin({vdd/2} 0.5 5e9)
vn drive_n 0 dc {vdd/2} sin({vdd/2} -0.5 5e9)
rp drive_p tp 1
rn drive_n tn 1

* CENTRE TAP
* The tank common mode, through the inductor half
vct centre 0 {vdd/2}
rct centre ct 1

* CODE
* Each bit is driven through a kit inverter whose input flips at 1 ns from the other level, so
* every run switches the bank into its code.
vsupply vdd 0 {vdd}
vin0 in0 0 pulse({vdd*bit0} {vdd*(1-bit0)} 1n 100p 100p 1 2)
vin1 in1 0 pulse({vdd*bit1} {vdd*(1-bit1)} 1n 100p 100p 1 2)
xdrive0 b0 in0 vdd 0 sg13g2_inv_1
xdrive1 b1 in1 vdd 0 sg13g2_inv_1

xbank tp tn ct b0 b1 vdd 0 vco_bank
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(tp) v(tn) i(vp) i(vn)
let omega = 2*pi*5e9

* Fundamental of the current over ten whole cycles after 60 ns, when the bit filters and the
* plates have settled
foreach code 0 1 2 3
  alterparam bit0 = $code%2
  alterparam bit1 = floor($code/2)
  reset
  tran 2p 62n 60n 2p
  linearize v(tp) v(tn) i(vp) i(vn)
  let last = length(time) - 1
  let phase = omega*time
  let current = (-i(vp) + i(vn))/2
  let charge_v = integ((v(tp) - v(tn))*sin(phase))
  let charge_c = integ(current*cos(phase))
  let cap = (charge_c[last] - charge_c[0])/(charge_v[last] - charge_v[0])/omega*1e15
  echo "cap_code{$code}_ff = $&cap"
  set cap_$code = $&cap
  destroy all
end

let step = ($cap_0 - $cap_3)/3
echo "step_ff = $&step"
.endc
.end
