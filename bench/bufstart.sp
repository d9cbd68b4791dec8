pa_buf + pa_drv start-up from enable with the carrier running, into one Class-E CS switch
* one side: RFIP -> pa_buf -> pa_drv -> one lv CS switch (1.2 mm, L 0.13 um, as pa_core)
* the run fails unless the duty of the last 24 cycles is within 0.3 point of the 24 before (the loop settled)

.param tper=416.6667p ten=6n tedge=1n
* supply: one bond wire (0.5 nH, 0.1 ohm) into the macro's on-chip VDD decap (a share of it: 200 pF
* plain plus 200 pF behind about 2 ohm of rppd for damping), all cap_cmim
VSUP vbat 0 {vdd}
LBW vbat vpad 0.5n
RBW vpad vdda 0.1
XCD1 vdda 0 cap_cmim w=75e-6 l=75e-6 m=24
XCD2 vdda vdmp cap_cmim w=75e-6 l=75e-6 m=24
XRD vdmp 0 0 rppd w=40e-6 l=0.3e-6 m=1 b=0
* ammeters (0 V) so each cell's supply current is seen alone
VIB vdda vddb 0
VID vdda vddd 0

* carrier at the pin: 0.5 V peak-to-peak trapezoid, 30 ps edges, 2.4 GHz, from 50 ohm
VRF rfs 0 PULSE(-0.25 0.25 0 30p 30p {tper/2-30p} {tper})
RRF rfs rfi 50
* enable for both cells (tied), 1 ns edges from 50 ohm, rising at ten
VEN ens 0 PULSE(0 {vdd} {ten} {tedge} {tedge} 1 2)
REN ens en 50

xbuf vddb 0 rfi bo en pa_buf
xdrv vddd 0 bo gp en en pa_drv
* load: one Class-E common-source switch, drain held near 0.3 V through a small resistor
XMSW dsw gp 0 0 sg13_lv_nmos w=1200u l=0.13u ng=240 m=1
VDS vds 0 0.3
XRDS vds dsw 0 rppd w=20e-6 l=1e-6 m=1 b=0

.csparam vdd={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
let tp = 416.6667e-12
let ten = 6e-9
let tstop = 150e-9
save v(gp) v(bo) v(en) i(vib) i(vid)
tran 0.5p 150n 0 2p
let vh = vdd/2
* EN at the cells crosses VDD/2
let ten_x = -1
meas tran ten_x WHEN v(en)=$&vh RISE=1
if ten_x < 0
  echo "bufstart: EN never rose"
  quit 1
end
* off current: whole carrier cycles 3..13 (EN low, carrier on)
let t1 = 3*tp
let t2 = 13*tp
let ib_off = -1
let id_off = -1
meas tran ib_off AVG i(vib) FROM=$&t1 TO=$&t2
meas tran id_off AVG i(vid) FROM=$&t1 TO=$&t2
* duty of the switch gate, cycle by cycle from VDD/2 crossings after EN
let nmax = 400
let tr = vector(nmax)
let du = vector(nmax)
let n = 0
let tcur = ten_x
while n < nmax
  if tcur > tstop - 3*tp
    break
  end
  let a = -1
  let b = -1
  let c = -1
  meas tran a WHEN v(gp)=$&vh RISE=1 FROM=$&tcur
  if a < 0
    break
  end
  meas tran b WHEN v(gp)=$&vh FALL=1 FROM=$&a
  if b < 0
    break
  end
  meas tran c WHEN v(gp)=$&vh RISE=1 FROM=$&b
  if c < 0
    break
  end
  let tr[n] = a
  let du[n] = (b - a)/(c - a)
  let n = n + 1
  let tcur = c - 1e-13
end
if n < 60
  echo "bufstart: the driver output toggled $&n times only"
  quit 1
end
* final duty: mean of the last 8 complete cycles
let k = n - 8
let dfin = 0
while k < n
  let dfin = dfin + du[k]/8
  let k = k + 1
end
* the loop's settled value: the last 24 cycles against the 24 before them
let m1 = 0
let m2 = 0
let k = n - 48
while k < n - 24
  let m1 = m1 + du[k]/24
  let m2 = m2 + du[k + 24]/24
  let k = k + 1
end
if abs(m2 - m1) > 0.003
  echo "bufstart: the duty still drifts at the end of the run"
  quit 1
end
* the last cycle more than 2 points from final: settled from the next one
let klast = -1
let k = 0
while k < n
  if abs(du[k] - dfin) > 0.02
    let klast = k
  end
  let k = k + 1
end
if klast > n - 16
  echo "bufstart: not settled before the end of the run"
  quit 1
end
let tset = tr[klast + 1] - ten_x
if klast < 0
  let tset = tr[0] - ten_x
end
* edges and power over the last 20 whole cycles, timed from the carrier grid
let tb = tstop - 2*tp
let ta = tb - 20*tp
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
meas tran r10 WHEN v(gp)=$&v10 RISE=1 FROM=$&ta
if r10 > 0
  meas tran r90 WHEN v(gp)=$&v90 RISE=1 FROM=$&r10
end
meas tran f90 WHEN v(gp)=$&v90 FALL=1 FROM=$&ta
if f90 > 0
  meas tran f10 WHEN v(gp)=$&v10 FALL=1 FROM=$&f90
end
let ib_on = -1
let id_on = -1
meas tran ib_on AVG i(vib) FROM=$&ta TO=$&tb
meas tran id_on AVG i(vid) FROM=$&ta TO=$&tb
if ib_off = -1
  echo "bufstart: no supply current measured while off"
  quit 1
end
if id_off = -1
  echo "bufstart: no supply current measured while off"
  quit 1
end
if ib_on < 0
  echo "bufstart: no supply current measured while on"
  quit 1
end
if id_on < 0
  echo "bufstart: no supply current measured while on"
  quit 1
end
let settle_ns = tset*1e9
let duty_pct = dfin*100
let pbuf_mw = ib_on*vdd*1e3
let pdrv_mw = id_on*vdd*1e3
let ioff_buf_ua = abs(ib_off)*1e6
let ioff_drv_ua = abs(id_off)*1e6
echo "settle_ns = $&settle_ns"
echo "duty_pct = $&duty_pct"
echo "pbuf_mw = $&pbuf_mw"
echo "pdrv_mw = $&pdrv_mw"
echo "ioff_buf_ua = $&ioff_buf_ua"
echo "ioff_drv_ua = $&ioff_drv_ua"
* an edge counts only if both of its crossings were found within one carrier period
let bad = 0
let trs = r90 - r10
if r10 < ta
  let bad = 1
end
if r90 < r10
  let bad = 1
end
if trs > tp
  let bad = 1
end
if bad = 0
  let trise_ps = trs*1e12
  echo "trise_ps = $&trise_ps"
else
  echo "bufstart: the switch gate never rises from 10 % to 90 % of VDD within a period"
end
let bad2 = 0
let tfs = f10 - f90
if f90 < ta
  let bad2 = 1
end
if f10 < f90
  let bad2 = 1
end
if tfs > tp
  let bad2 = 1
end
if bad2 = 0
  let tfall_ps = tfs*1e12
  echo "tfall_ps = $&tfall_ps"
else
  echo "bufstart: the switch gate never falls from 90 % to 10 % of VDD within a period"
end
if bad + bad2 > 0
  quit 1
end
quit 0
.endc
.end
