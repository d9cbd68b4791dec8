jitter: driver jitter at the switch gate, an ESTIMATE from .noise (pa_buf, pa_drv, one CS switch as load)
* ngspice has no periodic noise analysis and its devices are silent in transient, so each stage is taken alone at
* its trip point: its input is held at the voltage that puts its output at VDD/2, .noise gives the rms noise at that
* output over the band, and that over the output's slope at VDD/2 in a transient is the stage's edge jitter. The
* stages' jitters add in rms (independent sources, each edge delay passed on one to one) in tools/jitter.py, which
* prints jitter_est_fs. The buffer is self-biased at its trip point. A stage is held at its trip point for the whole
* band, where a real edge passes through it in tens of ps: the estimate leans high.

.param tper=416.6667p

* supply: one bond wire into a share of the macro's VDD decap, as bufstart
VSUP vbat 0 {vdd}
LBW vbat vpad 0.5n
RBW vpad vdda 0.1
XCD1 vdda 0 cap_cmim w=75e-6 l=75e-6 m=24
XCD2 vdda vdmp cap_cmim w=75e-6 l=75e-6 m=24
XRD vdmp 0 0 rppd w=40e-6 l=0.3e-6 m=1 b=0
* the supply held at AC while the noise is taken (bench only; 1 Tohm off, 1 mohm on): a stage held at its trip point
* draws its crowbar current, whose noise would otherwise reach every stage through the bond wire, where in an edge
* only one stage at a time is in transition
RSA vdda sa 1e12 noisy=0
CSA sa 0 1

* carrier from 50 ohm; the source resistor is noiseless so that the figure is the macro's own
VRF rfs 0 PULSE(-0.25 0.25 0 30p 30p {tper/2-30p} {tper}) AC 1
RRF rfs rfi 50 noisy=0
* enable high throughout: the transient starts from the enabled operating point
VEN ens 0 {vdd}
REN ens en 50 noisy=0

xbuf vdda 0 rfi bo en pa_buf
xdrv vdda 0 bo gp en en pa_drv
* load: one Class-E common-source switch (1.2 mm, L 0.13 um, as pa_core), drain held near 0.3 V
XMSW dsw gp 0 0 sg13_lv_nmos w=1200u l=0.13u ng=240 m=1
VDS vds 0 0.3
XRDS vds dsw 0 rppd w=20e-6 l=1e-6 m=1 b=0

* the duty loop's control held at its value from the transient while the stages are held (bench only): otherwise the
* loop, a DC servo on the switch gate through stage 2, fights the held inputs. Open (1 Tohm) in the transient. Held,
* its own noise and its correction below its bandwidth are left out.
VVC vcs 0 0
RVC vcs xdrv.vc 1e12 noisy=0
* TRIP-POINT BIAS (bench only), each driver stage alone while its noise is taken: a source switched onto the stage's
* input (1 Tohm off, 1 mohm on) holds it at the voltage that puts the stage's output at VDD/2 (found by .dc sweeps),
* and at AC, so the noise at the output is the stage's own; the stage before is overridden and counted in its own run
VH1 h1 0 DC 0
RA1 bo h1 1e12 noisy=0
VH2 h2 0 DC 0
RA2 xdrv.s1 h2 1e12 noisy=0
VH3 h3 0 DC 0
RA3 xdrv.s2 h3 1e12 noisy=0
VH4 h4 0 DC 0
RA4 xdrv.s3 h4 1e12 noisy=0
VH5 h5 0 DC 0
RA5 xdrv.s4 h5 1e12 noisy=0
VH6 h6 0 DC 0
RA6 xdrv.s5 h6 1e12 noisy=0

.csparam vdd={vdd}
* KLU breaks .noise: the default solver
.option method=gear reltol=1e-4
.control
set num_threads=1
let vh = vdd/2
* EDGE SLOPES at VDD/2 over 50 to 60 ns of a transient from the enabled operating point
tran 0.5p 60n 0 1p
let ta = 50e-9
let tb = 60e-9
meas tran vcavg AVG v(xdrv.vc) FROM=$&ta TO=$&tb
let dut = -1
meas tran dut AVG v(gp) FROM=$&ta TO=$&tb
let sr = vector(7)
let sf = vector(7)
let k = 0
let vl = 0.45*vdd
let vu = 0.55*vdd
foreach out bo xdrv.s1 xdrv.s2 xdrv.s3 xdrv.s4 xdrv.s5 gp
  * slope at VDD/2: 10 % of VDD over the time between 45 and 55 % of VDD, each edge
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  meas tran r1 WHEN v($out)=$&vl RISE=1 FROM=$&ta
  if r1 > 0
    meas tran r2 WHEN v($out)=$&vu RISE=1 FROM=$&r1
  end
  meas tran f1 WHEN v($out)=$&vu FALL=1 FROM=$&ta
  if f1 > 0
    meas tran f2 WHEN v($out)=$&vl FALL=1 FROM=$&f1
  end
  if r2 < 0
    echo "jitter: $out does not rise through VDD/2 after 50 ns"
    quit 1
  end
  if f2 < 0
    echo "jitter: $out does not fall through VDD/2 after 50 ns"
    quit 1
  end
  let sr[k] = 0.1*vdd/(r2 - r1)
  let sf[k] = 0.1*vdd/(f2 - f1)
  let k = k + 1
end
let gpavg = dut/vdd*100
echo "# duty loop's control $&vcavg V, switch gate's mean $&gpavg % of VDD over 50 to 60 ns"
set vtmp = $&vcavg
set srs = ( $&sr )
set sfs = ( $&sf )
setplot const
let sr = vector(7)
let sf = vector(7)
let k = 0
foreach x $srs
  let sr[k] = $x
  let k = k + 1
end
let k = 0
foreach x $sfs
  let sf[k] = $x
  let k = k + 1
end
alter vvc dc = $vtmp
alter rvc 1
alter rsa 1e-3
* STAGE NOISE: rms at each stage's output from 1 kHz (a packet of up to 1 ms) to 1 THz (the sum is flat by then),
* volts; stage 0 is pa_buf. The plots' vectors pass through the variable vtmp (6 digits) into the constants plot.
let vn = vector(7)
op
let vo = v(bo)
echo "# pa_buf self-biased: output $&vo V"
noise v(bo) vrf dec 20 1k 1t
let tmp = onoise_total
set vtmp = $&tmp
setplot const
let vn[0] = $vtmp
let k = 1
foreach out xdrv.s1 xdrv.s2 xdrv.s3 xdrv.s4 xdrv.s5 gp
  * the trip voltage: a sweep of 10 mV steps over the supply, then one of 0.2 mV steps around its crossing
  alter ra$&k 1e-3
  let lo = 0
  let hi = vdd
  let step = 0.01
  let pass = 0
  while pass < 2
    dc vh$&k $&lo $&hi $&step
    let xc = -1
    meas dc xc WHEN v($out)=$&vh CROSS=1
    if xc < 0
      echo "jitter: no voltage at the input of stage $&k puts $out at VDD/2"
      quit 1
    end
    set vtmp = $&xc
    setplot const
    let lo = $vtmp - 0.02
    let hi = $vtmp + 0.02
    let step = 0.0002
    let pass = pass + 1
  end
  alter vh$&k dc = $vtmp
  op
  let vo = v($out)
  set vout = $&vo
  setplot const
  if abs($vout - vh) > 0.02
    echo "jitter: $out at $vout V, not VDD/2, with stage $&k's input at $vtmp V"
    quit 1
  end
  echo "# stage $&k: input held at $vtmp V, output at $vout V"
  noise v($out) vrf dec 20 1k 1t
  let tmp = onoise_total
  set vtmp = $&tmp
  setplot const
  let vn[k] = $vtmp
  alter ra$&k 1e12
  let k = k + 1
end
* the stages' noise and slopes for tools/jitter.py (stage 6 drives the switch gate), volts and V/s
echo "stages 7" > jitter.par
let k = 0
while k < 7
  let x = vn[k]
  let y = sr[k]
  let z = sf[k]
  echo "vn$&k $&x" >> jitter.par
  echo "sr$&k $&y" >> jitter.par
  echo "sf$&k $&z" >> jitter.par
  let k = k + 1
end
quit 0
.endc
.end
