pdn: power-down supply current of the whole macro, sequencer as synthesised sg13g2 cells on transistors
* pa_top (design/pa_top.spice) with EN low throughout, WCNT = 4; the supply {vdd} through one bond wire.
* Four windows of 45 ns, each judged over its last whole REFCLK cycle (31.25 ns) from a transient that starts at
* the operating point (never from .op alone):
*   w1  carrier on,  REFCLK running      w2  carrier on,  REFCLK stopped
*   w3  carrier off, REFCLK running      w4  carrier off, REFCLK stopped
* The carrier (two complementary 0.5 V peak-to-peak trapezoids, 30 ps edges) and REFCLK (1 ns edges) come from
* 50 ohm; the generators are gated by the bench (behavioural sources before the 50 ohm, outside the macro).
* Figure (tools/post.py pdn): idd_ua, the worst window's average supply current; each window is printed too.
* rshunt = 1e12 ohm from every node to ground lets the operating point converge (nodes between off devices float
* at DC); it adds at most 1 pA/V a node, well under 1 nA for the whole macro.
.include design/pa_top.spice
.param coil_kdc=1
.param f0=2.4e9 tc={1/f0} tedge=30p

vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
* carrier generators, gated on in w1 and w2 (0 to 90 ns)
vcp carp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
vcn carn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
vgc gcar 0 pwl(0 1 90n 1 91n 0)
bsp srcp 0 v = v(carp) * v(gcar)
bsn srcn 0 v = v(carn) * v(gcar)
rinp srcp rfip 50
rinn srcn rfin 50
* REFCLK running in w1 and w3 (0 to 45 ns, 90 to 135 ns)
vck ckg 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
vgk gck 0 pwl(0 1 45n 1 45.1n 0 90n 0 90.1n 1 135n 1 135.1n 0)
bck cks 0 v = v(ckg) * v(gck)
rck cks refclk 50
ven ens 0 0
ren ens en 50
vw2 w2s 0 {vdd}
rw2 w2s w2 50
rw1 w1 0 50
rw0 w0 0 50
rload rfo 0 50
xdut vdd_int 0 rfip rfin rfo en refclk w2 w1 w0 ready pa_top
xcrdy ready 0 cparasitic c=50f

.options method=gear reltol=1e-4 rshunt=1e12
.tran 5p 180n 0 5p
.control
set num_threads=1
save v(vsup) i(vsup) v(ready)
run
write pdn.raw v(vsup) i(vsup) v(ready)
echo "fref 32e6" > pdn.par
echo "w1_end 45e-9" >> pdn.par
echo "w1_cycles 1" >> pdn.par
echo "w2_end 90e-9" >> pdn.par
echo "w2_cycles 1" >> pdn.par
echo "w3_end 135e-9" >> pdn.par
echo "w3_cycles 1" >> pdn.par
echo "w4_end 180e-9" >> pdn.par
echo "w4_cycles 1" >> pdn.par
.endc
.end
