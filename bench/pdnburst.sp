pdnburst: power-down supply current after a burst, sequencer as synthesised sg13g2 cells on transistors
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p

* SUPPLY
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* CARRIER, on throughout
vcp carp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
vcn carn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
vgc gcar 0 1
bsp srcp 0 v = v(carp) * v(gcar)
bsn srcn 0 v = v(carn) * v(gcar)
rinp srcp rfip 50
rinn srcn rfin 50
* REFCLK: running, then held high
vck ckg 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
vgr grun 0 pwl(0 1 683.5n 1 683.6n 0)
vgh ghigh 0 pwl(0 0 683.5n 0 683.6n 1)
bck cks 0 v = v(ckg) * v(grun) + {vdd} * v(ghigh)
rck cks refclk 50
* EN: one burst through READY, then low
ven ens 0 pwl(0 0 20n 0 21n {vdd} 320n {vdd} 321n 0)
ren ens en 50
vw2 w2s 0 {vdd}
rw2 w2s w2 50
rw1 w1 0 50
rw0 w0 0 50
rload rfo 0 50
xdut vdd_int 0 rfip rfin rfo en refclk w2 w1 w0 ready pa_top
xcrdy ready 0 cparasitic c=50f

* rshunt lets the operating point converge (nodes between off devices float at DC): under 1 nA for the macro
.options method=gear reltol=1e-4 rshunt=1e12
* the 100 ps step bound is for average currents only (the carrier's own edges set the steps while it runs)
.tran 100p 776n
.control
set num_threads=1
save v(vsup) i(vsup) v(ready)
run
write pdnburst.raw v(vsup) i(vsup) v(ready)
echo "fref 32e6" > pdnburst.par
echo "burst_on 20e-9" >> pdnburst.par
echo "burst_off 320e-9" >> pdnburst.par
* WINDOWS: two REFCLK cycles each, 300 ns after EN fell: w1 REFCLK running, w2 held high (30 ns after it stopped)
echo "w1_end 683.5e-9" >> pdnburst.par
echo "w2_end 776e-9" >> pdnburst.par
.endc
.end
