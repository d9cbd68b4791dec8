pa: whole chain enabled and settled; output power, efficiency and supply power over whole carrier cycles
* The analog macro (pa_ana, design/pa_top.spice) on transistors with BIAS_ON, BUF_EN and DRV_EN held high and FC
* low through the kit's control buffers, from the operating point. The carrier comes from two 50 ohm sources,
* each a 0.5 V peak-to-peak trapezoid with 30 ps edges, complementary; the supply {vdd} through one bond wire
* (0.5 nH, 0.1 ohm); RFO drives 50 ohm. Coils at their RF resistance also at DC (coil_kdc = 1: conservative for
* power). The run lasts ncyc_run = 160 carrier cycles; the post script (tools/post.py pa) takes the figures over the
* last 30 cycles (ncycles in pa.par) and fails unless they agree with the 30 cycles before (settled).
* Figures: pout_dbm (fundamental at RFO), h2_dbc, pdc_mw (supply, at the source), pdrv_mw (buffers and drivers,
* through the ammeter vidrv), pin_mw (carrier power into the pins), pae_pct = (pout - pin) / pdc; over the same
* last 30 cycles, from nodes inside the macro: duty_pct_p, duty_pct_n (switch gates xdut.gp, xdut.gn above VDD/2),
* vd_on_v (a drain's voltage when its own gate crosses VDD/2 rising, the worse side and cycle), vbb_ripple_mv
* (peak-to-peak of the CG p-well inside the extracted core, vbb_well) and vbb_port_ripple_mv (of the port xdut.vbb).
* vbb_well is the p-well under column 4's CG units (xdut.xcore.vbb__w4, layout/pa_core_pex.py): a middle column,
* the farthest by metal from the VBB straps at both edges, behind its units' spreading resistance.
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p
.param ncyc_run=160
.param tstop={ncyc_run*tc}

vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
vidrv vdd_int vddd 0
vinp srcp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinp srcp rfip 50
vinn srcn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinn srcn rfin 50
vctl ctl 0 {vdd}
rload rfo 0 50
xdut vdd_int vddd 0 rfip rfin rfo ctl ctl 0 ctl pa_ana

.options method=gear reltol=1e-4 klu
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
