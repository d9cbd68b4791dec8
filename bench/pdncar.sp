pdncar: power-down supply current from the operating point, carrier on, sequencer as sg13g2 cells on transistors
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p

* SUPPLY
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* CARRIER, on from the start (the operating point is taken at its first value): bench pdn's B-source trapezoid
.func carrier(ph) {0.5*min(1, max(0, min(ph/(tedge*f0), (0.5+tedge*f0-ph)/(tedge*f0))))}
bsp srcp 0 v = carrier(time*f0 - floor(time*f0))
bsn srcn 0 v = carrier(time*f0 + 0.5 - floor(time*f0 + 0.5))
rinp srcp rfip 50
rinn srcn rfin 50
* REFCLK: running, then held high
vck ckg 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
vgr grun 0 pwl(0 1 362.5n 1 362.6n 0)
vgh ghigh 0 pwl(0 0 362.5n 0 362.6n 1)
bck cks 0 v = v(ckg) * v(grun) + {vdd} * v(ghigh)
rck cks refclk 50
* EN: low throughout (bench pdn starts from the state that a burst leaves)
ven ens 0 0
ren ens en 50
vw2 w2s 0 {vdd}
rw2 w2s w2 50
rw1 w1 0 50
rw0 w0 0 50
rload rfo 0 50
xdut vdd_int 0 rfip rfin rfo en refclk w2 w1 w0 ready pa_top
xcrdy ready 0 cparasitic c=50f

* rshunt lets the operating point converge (nodes between off devices float at DC): under 1 nA for the macro.
* reltol 1e-3 and KLU: 2.5 times faster; the average current moved 0.3 % against reltol 1e-4 (60 ns, carrier on);
* trap and trtol 20 as in bench pdn
.options method=trap trtol=20 reltol=1e-3 rshunt=1e12 klu
* the 100 ps step bound is for average currents only
.tran 100p 455n
.control
set num_threads=1
save v(vsup) i(vsup)
run
write pdncar.raw v(vsup) i(vsup)
echo "fref 32e6" > pdncar.par
* WINDOWS: two REFCLK cycles each, 300 ns after EN or the carrier last moved, 30 ns after REFCLK did
*   w1 REFCLK running, w2 held high
echo "w1_end 362.5e-9" >> pdncar.par
echo "w2_end 455e-9" >> pdncar.par
.endc
.end
