pdnoff: power-down supply current from the operating point, carrier off, sequencer as sg13g2 cells on transistors
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p

* SUPPLY
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* CARRIER off: the inputs at the source's rest, 0 V each (bench pdncar runs it)
rinp rfip 0 50
rinn rfin 0 50
* REFCLK: running, held high or held low
vck ckg 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
vgr grun 0 pwl(0 1 362.5n 1 362.6n 0)
vgh ghigh 0 pwl(0 0 362.5n 0 362.6n 1 455n 1 455.1n 0)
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
* trap as in bench pdn
.options method=trap reltol=1e-3 rshunt=1e12 klu
* the 100 ps step bound is for average currents only
.tran 100p 547.5n
.control
set num_threads=1
save v(vsup) i(vsup)
run
write pdnoff.raw v(vsup) i(vsup)
echo "fref 32e6" > pdnoff.par
* WINDOWS: two REFCLK cycles each, 300 ns after EN or the carrier last moved, 30 ns after REFCLK did
*   w1 REFCLK running, w2 held high, w3 held low
echo "w1_end 362.5e-9" >> pdnoff.par
echo "w2_end 455e-9" >> pdnoff.par
echo "w3_end 547.5e-9" >> pdnoff.par
.endc
.end
