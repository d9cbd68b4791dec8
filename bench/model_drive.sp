model_drive: both input buffers and driver chains into pa_core's gates, from DRV_EN rising with the buffers on
* model/bench.py prepends the corner's header and the cells (pa_buf, pa_drv, pa_core, pa_cgbias) and runs it in its
* own folder. BUF_EN is high from the start (the sequencer raises it a window before DRV_EN); DRV_EN rises at 5 ns
* through the kit's buffer, as in pa_ana. The carrier is the pa bench's. Each drain is held at VDD through 1 k,
* so the stack's middle node swings as in the PA while the gate charge is drawn from the drivers alone.
* drive.raw: both gates, EN, the drivers' supply and the carrier sources; model/drive.py reads it.
.param f0=2.4e9 tc={1/f0} tedge=30p
.param ten=5n
.param tstop=110n
vdd vdd 0 {vdd}
vidrv vdd vddd 0
vinp srcp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinp srcp rfip 50
vinn srcn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinn srcn rfin 50
von on 0 {vdd}
ven ens 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
xcb dren ens vdd 0 sg13g2_buf_2
xcw dren 0 cparasitic c=20f
xbufp vddd 0 rfip bp on pa_buf
xdrvp vddd 0 bp gp dren on pa_drv
xbufn vddd 0 rfin bn on pa_buf
xdrvn vddd 0 bn gn dren on pa_drv
rdp vdd dp 1k
rdn vdd dn 1k
xcore vdd 0 gp gn dp dn vcg vbb pa_core
xbias vdd 0 vcg vbb on 0 pa_cgbias
* rshunt: KLU met a singular matrix at the first step on one build (notes/bench-model-drive-singular-start.md)
.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 5p {tstop} 0 5p
.control
set num_threads=1
save v(gp) v(gn) v(dren) v(vdd) i(vidrv) v(rfip) v(rfin) i(vinp) i(vinn)
run
write drive.raw v(gp) v(gn) v(dren) v(vdd) i(vidrv) v(rfip) v(rfin) i(vinp) i(vinn)
quit 0
.endc
.end
