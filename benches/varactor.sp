Varactor as the tank sees it: capacitance at both tuning extremes, averaged over 1.2 Vpp
.include $ROOT/cells/vco_varactor.spice
.param vt=0.1

* DRIVE
* 1.2 Vpp differential at 5 GHz about mid-rail, through 1 ohm on each side
vp drive_p 0 dc {vdd/2} sin({vdd/2} 0.3 5e9)
vn drive_n 0 dc {vdd/2} sin({vdd/2} -0.3 5e9)
rp drive_p tp 1
rn drive_n tn 1
vtune vtune 0 dc {vt}
xvaractor tp tn vtune 0 vco_varactor
.options method=gear reltol=1e-4

.control
set num_threads=1
set pairs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 )
let omega = 2*pi*5e9

* Fundamental of the current over ten whole cycles after 10 ns, when the gates are
* within 2 mV of their bias
foreach mv 100 1000
  alter vtune dc = $mv/1000
  foreach pair $pairs
    altermod xvaractor.xpair{$pair}:dsubw tlevc=1
  end
  tran 1p 12n 10n 1p
  linearize v(tp) v(tn) i(vp) i(vn)
  let last = length(time) - 1
  let phase = omega*time
  let current = (-i(vp) + i(vn))/2
  let charge_v = integ((v(tp) - v(tn))*sin(phase))
  let charge_c = integ(current*cos(phase))
  let cap = (charge_c[last] - charge_c[0])/(charge_v[last] - charge_v[0])/omega*1e15
  echo "c_vt$mv = $&cap"
  set cap_$mv = $&cap
end

let span = $cap_100 - $cap_1000
echo "c_max_ff = $cap_100"
echo "c_min_ff = $cap_1000"
echo "span_ff = $&span"
.endc
.end
