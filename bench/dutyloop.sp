pa_drv duty loop: phase margin with the carrier running, and the duty at the two ends of the control
* one side as bufstart, EN and PON high from the start
* The loop OUT -> RF1 -> VF -> OTA -> VC -> stage 2 -> OUT exists only with the chain switching, so it is opened in a
* transient: the cell's RF1 out (m = 1e-9), a copy XRF1C between PRB and xdrv.vf, and eight 4 mV tones (5 to 120 MHz)
* in series between PRB and the gate GP (a few ohm against RF1's 20 kohm: a voltage probe suffices).
*   T(f) = -V(GP)(f) / V(PRB)(f), read over 100 to 300 ns (one 5 MHz period, 480 carrier periods: every tone in its
*   own bin) through one ideal 1 ns RC outside the circuit; no crossing of |T| = 1 fails the run.
* range: VC forced through 1 ohm to VSS, then VDD, 30 ns each; duty over the last 8 periods (0 or 100: the chain stops)

.param tper=416.6667p
VSUP vbat 0 {vdd}
LBW vbat vpad 0.5n
RBW vpad vdda 0.1
XCD1 vdda 0 cap_cmim w=75e-6 l=75e-6 m=24
XCD2 vdda vdmp cap_cmim w=75e-6 l=75e-6 m=24
XRD vdmp 0 0 rppd w=40e-6 l=0.3e-6 m=1 b=0
VRF rfs 0 PULSE(-0.25 0.25 0 30p 30p {tper/2-30p} {tper})
RRF rfs rfi 50
VEN ens 0 {vdd}
REN ens en 50
xbuf vdda 0 rfi bo en pa_buf
xdrv vdda 0 bo gp en en pa_drv
XMSW dsw gp 0 0 sg13_lv_nmos w=1200u l=0.13u ng=240 m=1
VDS vds 0 0.3
XRDS vds dsw 0 rppd w=20e-6 l=1e-6 m=1 b=0
* probe: GP -> eight tones in series -> PRB -> copy of RF1 -> VF
VI0 gp pr0 DC 0 SIN(0 4m 5meg)
VI1 pr0 pr1 DC 0 SIN(0 4m 10meg)
VI2 pr1 pr2 DC 0 SIN(0 4m 20meg)
VI3 pr2 pr3 DC 0 SIN(0 4m 30meg)
VI4 pr3 pr4 DC 0 SIN(0 4m 40meg)
VI5 pr4 pr5 DC 0 SIN(0 4m 60meg)
VI6 pr5 pr6 DC 0 SIN(0 4m 80meg)
VI7 pr6 prb DC 0 SIN(0 4m 120meg)
XRF1C prb xdrv.vf 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
* start from the loop's released state (R21): VF at its tap (0.2156 VDD), VC at its preset (VDD/3)
.ic v(xdrv.vf)={0.2156*vdd} v(xdrv.vc)={vdd/3}
* ideal measuring filters, outside the circuit
EY ey 0 gp 0 1
RY ey yf 1k
CY yf 0 1p
EX ex 0 prb 0 1
RX ex xf 1k
CX xf 0 1p
* VC forced for the range, out of circuit (1e12 ohm) during the loop measurement
VFC vfc 0 0
RFC vfc xdrv.vc 1e12

.csparam vdd={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
* the copy takes the cell's RF1 element parameters, then the cell's own RF1 is taken out
let pw = @n.xdrv.xrf1.nr1[w]
let pl = @n.xdrv.xrf1.nr1[l]
let pm1 = @n.xdrv.xrf1.nr1[m]
let pa1 = @n.xdrv.xrf1.nr1[a1]
let pa2 = @n.xdrv.xrf1.nr1[a2]
let pp1 = @n.xdrv.xrf1.nr1[p1]
let pp2 = @n.xdrv.xrf1.nr1[p2]
alter @n.xrf1c.nr1[w] = pw
alter @n.xrf1c.nr1[l] = pl
alter @n.xrf1c.nr1[a1] = pa1
alter @n.xrf1c.nr1[a2] = pa2
alter @n.xrf1c.nr1[p1] = pp1
alter @n.xrf1c.nr1[p2] = pp2
alter @n.xrf1c.nr1[m] = pm1
alter @n.xdrv.xrf1.nr1[m] = 1e-9
save xf yf
tran 0.5p 300n 100n 2p
linearize xf yf
let nf = 8
let fk = vector(8)
let fk[0] = 5e6
let fk[1] = 10e6
let fk[2] = 20e6
let fk[3] = 30e6
let fk[4] = 40e6
let fk[5] = 60e6
let fk[6] = 80e6
let fk[7] = 120e6
let tm = vector(8)
let tp = vector(8)
let k = 0
while k < nf
  let w = 2*pi*fk[k]
  let cw = cos(w*time)
  let sw = sin(w*time)
  let xr = mean(xf*cw)
  let xi = mean(xf*sw)
  let yr = mean(yf*cw)
  let yi = mean(yf*sw)
  let x2 = xr*xr + xi*xi
  if x2 <= 0
    echo "dutyloop: no signal at the probe"
    quit 1
  end
  let tr = -(yr*xr + yi*xi)/x2
  let ti = -(yr*xi - yi*xr)/x2
  let tm[k] = sqrt(tr*tr + ti*ti)
* phase in (-360, 0]: below -180 when the imaginary part has turned positive past the negative real axis
  let ph = 0
  if tr > 0
    let ph = 180*atan(ti/tr)/pi
  else
    if tr < 0
      let ph = 180*atan(ti/tr)/pi - 180
    else
      let ph = -90
    end
  end
  if ph > 0
    let ph = ph - 360
  end
  let tp[k] = ph
  let k = k + 1
end
let k = 0
while k < nf
  let fm = fk[k]/1e6
  let mk = tm[k]
  let pk = tp[k]
  echo "dutyloop: $&fm MHz, |T| $&mk, phase $&pk deg"
  let k = k + 1
end
if tm[0] <= 1
  echo "dutyloop: |T| is below 1 already at 5 MHz: no crossover in the tones, no phase margin to report"
  quit 1
end
let kc = -1
let k = 1
while k < nf
  if kc < 0
    if tm[k] < 1
      let kc = k
    end
  end
  let k = k + 1
end
if kc < 0
  echo "dutyloop: |T| stays above 1 up to 120 MHz: no crossover in the tones, no phase margin to report"
  quit 1
end
let ka = kc - 1
let u = -log10(tm[ka])/(log10(tm[kc]) - log10(tm[ka]))
let fc = fk[ka]*(fk[kc]/fk[ka])^u
let phc = tp[ka] + u*(tp[kc] - tp[ka])
let pmv = 180 + phc
let fcv = fc/1e6
set pm_out = "$&pmv"
set fc_out = "$&fcv"
* range: VC forced through 1 ohm to each end of the control
alter rfc = 1
let vdv = vdd
set vdd_out = "$&vdv"
set dmax_out = "-1"
set dmin_out = "-1"
foreach vend 0 $vdd_out
  alter vfc = $vend
  save gp
  tran 0.5p 30n 26.66667n 2p
  linearize gp
  let vh = vdd/2
  let dd = 100*mean(gp gt vh)
  if $vend = 0
    set dmax_out = "$&dd"
  else
    set dmin_out = "$&dd"
  end
end
echo "pm_deg = $pm_out"
echo "fc_mhz = $fc_out"
echo "duty_min_pct = $dmin_out"
echo "duty_max_pct = $dmax_out"
quit 0
.endc
.end
