vco_varactor tp-to-tn capacitance and loss against VTUNE and swing
.include corner.inc
.include ../../cells/vco_varactor.spice
.options method=gear reltol=1e-4 noinit

* DRIVE
.param vt=0.1 amp=0.3
Vp tp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amp} 5e9)
Vn tn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {-amp} 5e9)
Vtune vtune 0 dc {vt}

Xdut tp tn vtune 0 vco_varactor

.control
set num_threads=1
let w0 = 2*pi*5e9
setplot const
let cap = vector(20)*0
let rp = vector(20)*0
let ok = vector(20)*0
let tend = 0
let k = 0

* Every run sets tlevc=1 on the well diode of each sg13_hv_svaricap. With the default
* temperature update its vj of 0.1 V falls below zero above about 55 C, and the
* transient then stops on a NaN junction charge. The diode sits on the ideal vtune
* source, so the setting does not change the tp-to-tn figures, and at 27 C it is inert.

* SMALL SIGNAL
foreach mv 100 250 550 850 1000
  alterparam vt = $mv/1000
  reset
  foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
    altermod xdut.xpair{$pair}:dsubw tlevc=1
  end
  destroy all
  ac lin 1 5e9 5e9
  let y = (-i(vp) + i(vn))/2
  let const.cap[const.k] = imag(y)/w0*1e15
  let const.rp[const.k] = 1/real(y)/1e3
  let const.ok[const.k] = length(frequency) gt 0
  let const.k = const.k + 1
end

* LARGE SIGNAL
* Fundamental over the ten cycles after 10 ns. The gates are then within 2 mV of
* their final bias, which moves the result by about 0.1 fF.
foreach pp 800 1200 1600
  foreach mv 100 250 550 850 1000
    alterparam vt = $mv/1000
    alterparam amp = $pp/4000
    reset
    foreach pair 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
      altermod xdut.xpair{$pair}:dsubw tlevc=1
    end
    destroy all
    let const.tend = 0
    tran 1p 12n 10n 1p
    let const.tend = time[length(time)-1]
    linearize v(tp) v(tn) i(vp) i(vn)
    let n = length(time) - 1
    let ph = w0*time
    let id = (-i(vp) + i(vn))/2
    let qv = integ((v(tp) - v(tn))*sin(ph))
    let qc = integ(id*cos(ph))
    let qg = integ(id*sin(ph))
    let dv = qv[n] - qv[0]
    let const.cap[const.k] = (qc[n] - qc[0])/dv/w0*1e15
    let const.rp[const.k] = dv/(qg[n] - qg[0])/1e3
    let const.ok[const.k] = (const.tend gt 11.99e-9)*(dv gt 0)
    let const.k = const.k + 1
  end
end

* RESULTS
* A point whose analysis failed prints as failed and is left out of the spans and the minimum.
setplot const
let k = 0
let failed = 0
let rp_min = 1e9
foreach pp 0 800 1200 1600
  foreach mv 100 250 550 850 1000
    if ok[k] = 1
      let x = cap[k]
      echo cap_vt{$mv}_pp{$pp}_ff = $&x
      let x = rp[k]
      echo rp_vt{$mv}_pp{$pp}_kohm = $&x
      if rp[k] < rp_min
        let rp_min = rp[k]
      end
    else
      echo cap_vt{$mv}_pp{$pp}_ff = failed
      let failed = failed + 1
    end
    let k = k + 1
  end
  if ok[k-5] = 1 & ok[k-1] = 1
    let x = cap[k-5] - cap[k-1]
    echo span_pp{$pp}_ff = $&x
  end
end
if failed < 20
  echo rp_min_kohm = $&rp_min
end
echo failed_points = $&failed
.endc
.end
