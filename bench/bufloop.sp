pa_buf self-bias loop: phase margin at the operating point (EN high, carrier off)
* The loop OUT -> RFB -> G -> inverter -> OUT is opened by taking the cell's RFB out (m = 1e-9) and putting a copy,
* XRREP (its parameters read off the instance), between FB and xbuf.g; a Middlebrook probe (VINJ, IINJ) sits at FB:
*   T = (Tv Ti - 1)/(Tv + Ti + 2), pm_deg = 180 + phase(T) where |T| falls through 1; no crossing fails the run.
* load: one enabled pa_drv and one 1.2 mm lv switch

VSUP vbat 0 {vdd}
LBW vbat vpad 0.5n
RBW vpad vdda 0.1
XCD1 vdda 0 cap_cmim w=75e-6 l=75e-6 m=24
* carrier off: the RF pin held at 0 V through the 50 ohm source
RRF rfi 0 50
* enable high, from 50 ohm
VEN ens 0 {vdd}
REN ens en 50
xbuf vdda 0 rfi bo en pa_buf
xdrv vdda 0 bo gp en en pa_drv
XMSW dsw gp 0 0 sg13_lv_nmos w=1200u l=0.13u ng=240 m=1
VDS vds 0 0.3
XRDS vds dsw 0 rppd w=20e-6 l=1e-6 m=1 b=0
* copy of the cell's RFB (parameters overwritten from the cell below) and the probe
XRREP fb xbuf.g 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
VINJ fb bo DC 0 AC 1
IINJ 0 fb DC 0 AC 0

.control
set num_threads=1
* the replica is out of circuit first, so the cell's own operating point is the reference
alter @n.xrrep.nr1[m] = 1e-9
op
let vg0 = v(xbuf.g)
set opplot = "$curplot"
let pw = @n.xbuf.xrfb.nr1[w]
let pl = @n.xbuf.xrfb.nr1[l]
let pm1 = @n.xbuf.xrfb.nr1[m]
let pa1 = @n.xbuf.xrfb.nr1[a1]
let pa2 = @n.xbuf.xrfb.nr1[a2]
let pp1 = @n.xbuf.xrfb.nr1[p1]
let pp2 = @n.xbuf.xrfb.nr1[p2]
alter @n.xrrep.nr1[w] = pw
alter @n.xrrep.nr1[l] = pl
alter @n.xrrep.nr1[a1] = pa1
alter @n.xrrep.nr1[a2] = pa2
alter @n.xrrep.nr1[p1] = pp1
alter @n.xrrep.nr1[p2] = pp2
alter @n.xrrep.nr1[m] = pm1
alter @n.xbuf.xrfb.nr1[m] = 1e-9
op
let dvg = abs(v(xbuf.g) - {$opplot}.vg0)
if dvg > 1e-3
  echo "bufloop: the RFB copy moved the operating point by $&dvg V"
  quit 1
end
save xbuf.g bo fb i(vinj)
ac dec 40 1k 100g
let tv = -v(bo)/v(fb)
set tvplot = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100g
let ix = i(vinj)
let ti = ix/(1 - ix)
let tv = {$tvplot}.tv
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180*cph(tl)/pi
let t0_db = db(tl[0])
echo "t0_db = $&t0_db"
if tmag[0] <= 1
  echo "bufloop: |T| is below 1 at every frequency: no crossover, no phase margin to report"
  quit 1
end
let fc = -1
meas ac fc WHEN tmag=1 FALL=1
if fc <= 0
  echo "bufloop: |T| does not fall through 1 below 100 GHz"
  quit 1
end
let phc = -1000
meas ac phc FIND tph AT=$&fc
if phc < -360
  echo "bufloop: no phase found at the crossover"
  quit 1
end
let pm = 180 + phc
let fc_mhz = fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm"
quit 0
.endc
.end
