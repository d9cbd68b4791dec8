burst: the whole macro from power-down, sequencer co-simulated; wake-up, settled power and peak device stress
.include design/pa_top.spice
* only the MOS terminal nodes and the post script's vectors are saved (made by `make` with tools/savelist.py)
.include build/burst_save.spice
* coils at their lower-bound DC resistance: more DC at the drains, conservative for stress
.param coil_kdc=0.4
.param f0=2.4e9 tc={1/f0} tedge=30p
.param wcnt=4
* EN: falls at 0 to 1 ns (the RTL's asynchronous reset needs an edge in simulation), rises at t_en, falls at t_off
* during full output, a 15 ns glitch 20 ns later while the drains ring, the re-enable at t_re. The final power is the
* last 100 ns before t_off. EN rises 0.5 ns after a REFCLK fall, the sequencer's worst phase (its flops count falls).
* count 0 waits 1.5 us for the slow dividers (rtl/pa_seq.sv, N_SLOW): the enable is then held longer (counts 1 to 3
* are the wake record's). READY rises 2.5 REFCLK cycles after drv_en: about 298 ns after EN at WCNT 4, 1.67 us at 0
.param slow={wcnt >= 1 ? 0 : 1}
* REFCLK falls through vdd/2 at 21.125 ns (+ k x 31.25 ns); EN crosses vdd/2 at t_en + 0.5 ns
* the output is within 0.03 dB of its final power 260 ns after EN at tt, so the final window ends 450 ns after it
.param t_en=21.125n t_off={t_en+450n+slow*1350n} t_re={t_off+60n} tstop={t_re+350n+slow*1450n}

* SUPPLY, CARRIER, CONTROLS
vsup vsup 0 {vdd}
lbw vsup vbw 0.5n
rbw vbw vdd_int 0.1
vinp srcp 0 pulse(0 0.5 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinp srcp rfip 50
vinn srcn 0 pulse(0.5 0 0 {tedge} {tedge} {tc/2-tedge} {tc})
rinn srcn rfin 50
ven ens 0 pwl(0 {vdd} 1n 0 {t_en} 0 {t_en+1n} {vdd} {t_off} {vdd} {t_off+1n} 0
+ {t_off+20n} 0 {t_off+21n} {vdd} {t_off+35n} {vdd} {t_off+36n} 0 {t_re} 0 {t_re+1n} {vdd})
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

.options method=gear reltol=1e-3 klu
.tran 5p {tstop} 0 5p
.control
set num_threads=1
* XSPICE lowers trtol to 1 wherever there are 'A' devices (the bridges, d_cosim); 7 is ngspice's default, which
* every other bench runs (notes/bench-burst-xspice-trtol.md)
set xtrtol=7
run
write burst.raw
echo "f0 2.4e9" > burst.par
echo "rload 50" >> burst.par
echo "final_window 100e-9" >> burst.par
echo "duty_cycles 10" >> burst.par
.endc
.end
