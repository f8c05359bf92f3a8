vco_bank tp-to-tn capacitance and loss per code
.include corner.inc
.include sg13g2_stdcell.spice
.include ../../cells/vco_bank.spice
.options method=gear reltol=1e-4 noinit

* DRIVE
.param bit0=0 bit1=0 amp=0.3
Vp tp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {amp} 5e9)
Vn tn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {-amp} 5e9)

* SUPPLY AND CODE
* Each bit flips at 1 ns from the opposite level, so every transient starts from the other code.
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 0.2
Vin0 in0 0 dc {vdd*(1-bit0)} pulse({vdd*bit0} {vdd*(1-bit0)} 1n 100p 100p 1 2)
Vin1 in1 0 dc {vdd*(1-bit1)} pulse({vdd*bit1} {vdd*(1-bit1)} 1n 100p 100p 1 2)
Xdrive0 b0 in0 vdd 0 sg13g2_inv_1
Xdrive1 b1 in1 vdd 0 sg13g2_inv_1

* CENTRE TAP
* The tank common mode at mid-supply, through 1 ohm
Vcentre centre 0 dc {vdd/2}
Rcentre centre ct 1

Xdut tp tn ct b0 b1 vdd 0 vco_bank

.control
set num_threads=1
let w0 = 2*pi*5e9
* Bit currents are read across the 55 mohm series resistor inside each kit cap_cmim.
let rmim = 0.055
setplot const
let cap_ss = vector(4)*0
let rp_ss = vector(4)*0
let lsb_ss = vector(4)*0
let msb_ss = vector(4)*0
let ok_ss = vector(4)*0
let cap_ls = vector(4)*0
let rp_ls = vector(4)*0
let lsb_ls = vector(4)*0
let msb_ls = vector(4)*0
let ok_ls = vector(4)*0
let tend = 0

foreach code 0 1 2 3
  alterparam bit0 = $code%2
  alterparam bit1 = floor($code/2)
  reset
  destroy all

* SMALL SIGNAL
  ac lin 1 5e9 5e9
  let y = (-i(vp) + i(vn))/2
  let ylsb = (v(tp) - v(xdut.xtop0.1) - v(tn) + v(xdut.xbottom0.1))/(2*rmim)
  let ymsb = (2*v(tp) - v(xdut.xtop1.1) - v(xdut.xtop2.1) - 2*v(tn) + v(xdut.xbottom1.1) + v(xdut.xbottom2.1))/(2*rmim)
  let const.cap_ss[$code] = imag(y)/w0*1e15
  let const.rp_ss[$code] = 1/real(y)/1e3
  let const.lsb_ss[$code] = imag(ylsb)/w0*1e15
  let const.msb_ss[$code] = imag(ymsb)/w0*1e15
  let const.ok_ss[$code] = length(frequency) gt 0

* LARGE SIGNAL
* The bit filters and the plates settle within 60 ns of the bit edges.
  destroy all
  let const.tend = 0
  tran 1p 62n 60n 1p
  let const.tend = time[length(time)-1]
  linearize v(tp) v(tn) i(vp) i(vn) v(xdut.xtop0.1) v(xdut.xtop1.1) v(xdut.xtop2.1) v(xdut.xbottom0.1) v(xdut.xbottom1.1) v(xdut.xbottom2.1)
  let n = length(time) - 1
  let ph = w0*time
  let id = (-i(vp) + i(vn))/2
  let ilsb = (v(tp) - v(xdut.xtop0.1) - v(tn) + v(xdut.xbottom0.1))/(2*rmim)
  let imsb = (2*v(tp) - v(xdut.xtop1.1) - v(xdut.xtop2.1) - 2*v(tn) + v(xdut.xbottom1.1) + v(xdut.xbottom2.1))/(2*rmim)
  let qv = integ((v(tp) - v(tn))*sin(ph))
  let qc = integ(id*cos(ph))
  let qg = integ(id*sin(ph))
  let qlsb = integ(ilsb*cos(ph))
  let qmsb = integ(imsb*cos(ph))
  let dv = qv[n] - qv[0]
  let const.cap_ls[$code] = (qc[n] - qc[0])/dv/w0*1e15
  let const.rp_ls[$code] = dv/(qg[n] - qg[0])/1e3
  let const.lsb_ls[$code] = (qlsb[n] - qlsb[0])/dv/w0*1e15
  let const.msb_ls[$code] = (qmsb[n] - qmsb[0])/dv/w0*1e15
  let const.ok_ls[$code] = (const.tend gt 61.99e-9)*(dv gt 0)
end

* RESULTS
* Bit steps and off capacitances come from code 0 (every cell on) and code 3 (every cell off).
* A code whose analysis failed prints as failed and is left out of the steps.
setplot const
let failed = 0
foreach code 0 1 2 3
  if ok_ss[$code] = 1
    let x = cap_ss[$code]
    echo cap_code{$code}_pp0_ff = $&x
    let x = rp_ss[$code]
    echo rp_code{$code}_pp0_kohm = $&x
  else
    echo cap_code{$code}_pp0_ff = failed
    let failed = failed + 1
  end
  if ok_ls[$code] = 1
    let x = cap_ls[$code]
    echo cap_code{$code}_pp1200_ff = $&x
    let x = rp_ls[$code]
    echo rp_code{$code}_pp1200_kohm = $&x
  else
    echo cap_code{$code}_pp1200_ff = failed
    let failed = failed + 1
  end
end
if ok_ss[0] = 1 & ok_ss[3] = 1
  let x = lsb_ss[0] - lsb_ss[3]
  echo lsb_step_pp0_ff = $&x
  let x = msb_ss[0] - msb_ss[3]
  echo msb_step_pp0_ff = $&x
  let x = lsb_ss[3]
  echo lsb_off_pp0_ff = $&x
  let x = msb_ss[3]
  echo msb_off_pp0_ff = $&x
end
if ok_ls[0] = 1 & ok_ls[3] = 1
  let x = lsb_ls[0] - lsb_ls[3]
  echo lsb_step_pp1200_ff = $&x
  let x = msb_ls[0] - msb_ls[3]
  echo msb_step_pp1200_ff = $&x
  let x = lsb_ls[3]
  echo lsb_off_pp1200_ff = $&x
  let x = msb_ls[3]
  echo msb_off_pp1200_ff = $&x
end
echo failed_points = $&failed
.endc
.end
