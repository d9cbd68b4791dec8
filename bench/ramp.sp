ramp: supply ramp at power-up with EN low, sequencer as synthesised sg13g2 cells on transistors; controls and idle current
.include design/pa_top.spice
.param coil_kdc=1
.param tramp=1u

* SUPPLY: 0 to VDD in tramp (linear), through one bond wire
vsup vsup 0 pwl(0 0 {tramp} {vdd})
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* CARRIER off
rinp rfip 0 50
rinn rfin 0 50
* REFCLK from a driver on the same rising supply: running from the start, held low from 1375 ns
vck ckg 0 pulse(0 1 5n 1n 1n 14.625n 31.25n)
vgr grun 0 pwl(0 1 1375n 1 1375.1n 0)
bck cks 0 v = v(ckg) * v(grun) * v(vsup)
rck cks refclk 50
* EN low throughout; WCNT at the default count 4, its high pin on the rising supply
ven ens 0 0
ren ens en 50
rw2 vsup w2 50
rw1 w1 0 50
rw0 w0 0 50
rload rfo 0 50
xdut vdd_int 0 rfip rfin rfo en refclk w2 w1 w0 ready pa_top
xcrdy ready 0 cparasitic c=50f

* as pdn: rshunt for the operating point (under 1 nA for the macro), reltol 1e-3 and KLU, a 100 ps step bound
.options method=gear reltol=1e-3 rshunt=1e12 klu
.csparam vdd={vdd}
.tran 100p 1737.5n
.control
set num_threads=1
save v(vsup) i(vsup) v(vdd_int) v(xdut.bias_on) v(xdut.buf_en) v(xdut.fc) v(xdut.drv_en) v(ready)
run
* PEAKS of the sequencer's outputs and READY: over the whole run (with the supply at that instant), and from the
* supply's crossing of VDD/2 on, where the sg13g2 cells and the blocks they enable have gain
let vh = vdd/2
meas tran t_half WHEN v(vdd_int)=$&vh RISE=1
meas tran bias_on_max_v MAX v(xdut.bias_on)
meas tran tpk MAX_AT v(xdut.bias_on)
meas tran vsat FIND v(vdd_int) AT=$&tpk
meas tran bias_on_late_max_v MAX v(xdut.bias_on) FROM=$&t_half
let tpk_ns = tpk*1e9
echo "# bias_on peak at $&tpk_ns ns, supply $&vsat V"
meas tran buf_en_max_v MAX v(xdut.buf_en)
meas tran tpk MAX_AT v(xdut.buf_en)
meas tran vsat FIND v(vdd_int) AT=$&tpk
meas tran buf_en_late_max_v MAX v(xdut.buf_en) FROM=$&t_half
let tpk_ns = tpk*1e9
echo "# buf_en peak at $&tpk_ns ns, supply $&vsat V"
meas tran fc_max_v MAX v(xdut.fc)
meas tran tpk MAX_AT v(xdut.fc)
meas tran vsat FIND v(vdd_int) AT=$&tpk
meas tran fc_late_max_v MAX v(xdut.fc) FROM=$&t_half
let tpk_ns = tpk*1e9
echo "# fc peak at $&tpk_ns ns, supply $&vsat V"
meas tran drv_en_max_v MAX v(xdut.drv_en)
meas tran tpk MAX_AT v(xdut.drv_en)
meas tran vsat FIND v(vdd_int) AT=$&tpk
meas tran drv_en_late_max_v MAX v(xdut.drv_en) FROM=$&t_half
let tpk_ns = tpk*1e9
echo "# drv_en peak at $&tpk_ns ns, supply $&vsat V"
meas tran ready_max_v MAX v(ready)
meas tran tpk MAX_AT v(ready)
meas tran vsat FIND v(vdd_int) AT=$&tpk
meas tran ready_late_max_v MAX v(ready) FROM=$&t_half
let tpk_ns = tpk*1e9
echo "# ready peak at $&tpk_ns ns, supply $&vsat V"
meas tran vdd_max_v MAX v(vdd_int)
write ramp.raw v(vsup) i(vsup)
echo "fref 32e6" > ramp.par
* WINDOWS: two REFCLK cycles each; w1 REFCLK running, 300 ns after the ramp's end; w2 held low, 300 ns after it stopped
echo "w1_end 1375e-9" >> ramp.par
echo "w2_end 1737.5e-9" >> ramp.par
.endc
.end
