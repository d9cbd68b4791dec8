pdn: power-down supply current after a burst, carrier on, sequencer as synthesised sg13g2 cells on transistors
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p

* SUPPLY
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* CARRIER, on throughout: the pulse sources' trapezoid (0 to 0.5 V, 30 ps edges), written as B sources because
* a pulse source's four breakpoints a period set the time step (notes/bench-pdn-carrier-breakpoints.md)
.func carrier(ph) {0.5*min(1, max(0, min(ph/(tedge*f0), (0.5+tedge*f0-ph)/(tedge*f0))))}
bsp srcp 0 v = carrier(time*f0 - floor(time*f0))
bsn srcn 0 v = carrier(time*f0 + 0.5 - floor(time*f0 + 0.5))
rinp srcp rfip 50
rinn srcn rfin 50
* REFCLK running
vck cks 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
rck cks refclk 50
* EN: one burst through READY (READY at about 288 ns, 2.5 REFCLK cycles after drv_en), then low
ven ens 0 pwl(0 0 10n 0 11n {vdd} 300n {vdd} 301n 0)
ren ens en 50
vw2 w2s 0 {vdd}
rw2 w2s w2 50
rw1 w1 0 50
rw0 w0 0 50
rload rfo 0 50
xdut vdd_int 0 rfip rfin rfo en refclk w2 w1 w0 ready pa_top
xcrdy ready 0 cparasitic c=50f

* rshunt lets the operating point converge (nodes between off devices float at DC): under 1 nA for the macro.
* trap: 17 % fewer iterations than gear at ff_hot, idd 2.1402 against 2.1397 uA (notes/bench-pdn-split.md).
* trtol 20 (default 7) with the breakpoint-free carrier: a quarter of the time points, idd within 0.2 % of the pulse
* carrier's at trtol 7 (notes/bench-pdn-carrier-breakpoints.md)
.options method=trap trtol=20 reltol=1e-3 rshunt=1e12 klu
* the 100 ps step bound is for average currents only
.tran 100p 663.5n
.control
set num_threads=1
save v(vsup) i(vsup) v(ready)
run
write pdn.raw v(vsup) i(vsup) v(ready)
echo "fref 32e6" > pdn.par
echo "burst_on 10e-9" >> pdn.par
echo "burst_off 300e-9" >> pdn.par
* WINDOW: two REFCLK cycles, 300 ns after EN fell
echo "w1_end 663.5e-9" >> pdn.par
.endc
.end
