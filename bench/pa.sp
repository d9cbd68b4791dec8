pa: whole chain enabled and settled; output power, efficiency and supply power over whole carrier cycles
* the post script (tools/post.py pa) takes the last 30 of 160 cycles and fails unless the 30 before agree
.include design/pa_top.spice
* coils at their RF resistance also at DC: conservative for power
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p
.param ncyc_run=160
.param tstop={ncyc_run*tc}

* SUPPLY, one bond wire
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* ammeter of the buffers and drivers (pdrv_mw)
vidrv vdd_int vddd 0
* CARRIER, complementary 0.5 V trapezoids from 50 ohm
vinp srcp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinp srcp rfip 50
vinn srcn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinn srcn rfin 50
* CONTROLS held on, FC low; LOAD
vctl ctl 0 {vdd}
rload rfo 0 50
xdut vdd_int vddd 0 rfip rfin rfo ctl ctl 0 ctl pa_ana
* start from the duty loop's released state (R21): the filter at its tap (0.2156 VDD), the control at its preset (VDD/3)
.ic v(xdut.xdrvp.vf)={0.2156*vdd} v(xdut.xdrvn.vf)={0.2156*vdd} v(xdut.xdrvp.vc)={vdd/3} v(xdut.xdrvn.vc)={vdd/3}

* vbb_well: the CG p-well under column 4 of the extracted core (layout/pa_core_pex.py's VBB__w4), the farthest by
* metal from the VBB straps at both edges; vbb_ripple_mv is read there, vbb_port_ripple_mv at the port xdut.vbb
* reltol 1e-3: a third less time than 1e-4, with 14.209 against 14.213 dBm and 29.47 against 29.54 % at tt
.options method=gear reltol=1e-3 klu
.tran 5p {tstop} 0 5p
.control
set num_threads=1
save v(rfo) v(vsup) i(vsup) v(vdd_int) i(vidrv) v(rfip) v(rfin) i(vinp) i(vinn)
save v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(xdut.vbb) v(xdut.xcore.vbb__w4)
run
let vbb_well = v(xdut.xcore.vbb__w4)
write pa.raw v(rfo) v(vsup) i(vsup) v(vdd_int) i(vidrv) v(rfip) v(rfin) i(vinp) i(vinn) v(xdut.gp) v(xdut.gn) v(xdut.dp) v(xdut.dn) v(xdut.vbb) vbb_well
echo "f0 2.4e9" > pa.par
echo "rload 50" >> pa.par
echo "ncycles 30" >> pa.par
echo "settle_db 0.05" >> pa.par
echo "settle_pct 1" >> pa.par
.endc
.end
