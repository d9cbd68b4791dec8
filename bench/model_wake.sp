model_wake: pa_cgbias charging VCG and VBB into pa_core from power-down, with and without the fast window
* model/bench.py prepends the corner's header and the cells (pa_core, pa_cgbias) and runs it in its own folder.
* Two copies side by side, both with BIAS_ON rising at 1 ns: copy a has FC high from then on for 300 ns (long enough
* for the fast paths to settle), copy b has FC low (the slow dividers alone). The core's gates are low and its
* drains at VDD, as before RUN. model/wake.py takes each path's final value and time constant from wake.raw.
.param ton=1n twin=300n
vdd vdd 0 {vdd}
von ons 0 pulse(0 {vdd} {ton} 100p 100p 1 2)
xbo on ons vdd 0 sg13g2_buf_2
vfc fcs 0 pulse(0 {vdd} {ton} 100p 100p {twin} 2)
xbf fca fcs vdd 0 sg13g2_buf_2
xcorea vdd 0 0 0 vdd vdd vcga vbba pa_core
xbiasa vdd 0 vcga vbba on fca pa_cgbias
xcoreb vdd 0 0 0 vdd vdd vcgb vbbb pa_core
xbiasb vdd 0 vcgb vbbb on 0 pa_cgbias
.options method=gear reltol=1e-4
.tran 0.1n 2.5u 0 0.2n
.control
set num_threads=1
save v(on) v(fca) v(vcga) v(vbba) v(vcgb) v(vbbb)
run
write wake.raw v(on) v(fca) v(vcga) v(vbba) v(vcgb) v(vbbb)
quit 0
.endc
.end
