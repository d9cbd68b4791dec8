wake: the whole macro from power-down to READY and settled output, sequencer co-simulated; one enable, no stress
.include design/pa_top.spice
.param coil_kdc=0.4
.param f0=2.4e9 tc={1/f0} tedge=30p
.param wcnt=4
* EN: falls at 0 to 1 ns (the RTL's asynchronous reset needs an edge in simulation), rises 0.5 ns after a REFCLK
* fall (the sequencer's worst phase, as in burst) and stays high. READY comes about 173 ns plus the cycles to RUN
* after EN: WCNT cycles for counts 1 to 7, N_SLOW = 48 (rtl/pa_seq.sv) at 0. The run stops 250 ns after that, or
* 1 us at counts 1 to 3, whose short windows leave VBB to its slow divider (330 ns time constant); the final power
* is the last 100 ns, which must start after READY (tools/post.py wake).
.param nrun={wcnt >= 1 ? wcnt : 48}
.param thold={wcnt >= 1 ? (wcnt <= 3 ? 1000n : 250n) : 250n}
.param t_en=21.125n tstop={t_en+173n+nrun*31.25n+thold}

* SUPPLY, CARRIER, CONTROLS
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
vinp srcp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinp srcp rfip 50
vinn srcn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinn srcn rfin 50
ven ens 0 pwl(0 {vdd} 1n 0 {t_en} 0 {t_en+1n} {vdd})
ren ens en 50
vck cks 0 pulse(0 {vdd} 5n 1n 1n 14.625n 31.25n)
rck cks refclk 50
vw2 w2s 0 {vdd*floor(wcnt/4)}
rw2 w2s w2 50
vw1 w1s 0 {vdd*(floor(wcnt/2)-2*floor(wcnt/4))}
rw1 w1s w1 50
vw0 w0s 0 {vdd*(wcnt-2*floor(wcnt/2))}
rw0 w0s w0 50
rload rfo 0 50

* SEQUENCER (d_cosim); bridge delays set, never the 1 ns default
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/pa_seq.vvp"]
.model tolog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model toana dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
aadc [en refclk w2 w1 w0] [d_en d_ck d_w2 d_w1 d_w0] tolog
aseq [d_en d_ck d_w2 d_w1 d_w0] [d_bias d_buf d_fc d_drv d_rdy] seq
adac [d_bias d_buf d_fc d_drv d_rdy] [bias_on buf_en fc drv_en ready_i] toana
xdut vdd_int vdd_int 0 rfip rfin rfo bias_on buf_en fc drv_en pa_ana
xrdy ready ready_i vdd_int 0 sg13g2_buf_2
xcrdy ready 0 cparasitic c=50f

* as burst: reltol 1e-3 and KLU
.options method=gear reltol=1e-3 klu
* the bias nodes and the drains beside: a short window starts the drivers with VCG and VBB still charging
.save v(rfo) v(en) v(ready) v(vdd_int) v(vsup) v(xdut.gp) v(xdut.gn) v(xdut.vcg) v(xdut.vbb) v(xdut.dp) v(xdut.dn)
.tran 5p {tstop} 0 5p
.control
set num_threads=1
* ngspice's default trtol, as in bench burst (notes/bench-burst-xspice-trtol.md)
set xtrtol=7
run
write wake.raw
echo "f0 2.4e9" > wake.par
echo "rload 50" >> wake.par
echo "final_window 100e-9" >> wake.par
echo "duty_cycles 10" >> wake.par
.endc
.end
