burst: the whole macro from power-down; wake-up, settled output power and peak device stress
* The analog macro (pa_ana, design/pa_top.spice) on transistors with the sequencer (rtl/pa_seq.sv, compiled by
* `make` to build/seq/pa_seq.vvp) co-simulated by d_cosim in Icarus. EN, REFCLK and WCNT come from 50 ohm sources
* with 1 ns edges; the sequencer's outputs cross into the analog through dac_bridges (100 ps edges) into the kit's
* control buffers inside pa_ana. Carrier: two complementary 0.5 V peak-to-peak trapezoids, 30 ps edges, 50 ohm.
* Supply {vdd} through one bond wire (0.5 nH, 0.1 ohm). RFO drives 50 ohm. Coils with the lower-bound DC
* resistance (coil_kdc = 0.4): more DC at the drains, conservative for stress.
* Stimulus (EN):
*   0 to 1 ns     EN falls from high: the RTL's asynchronous reset needs an edge to act in simulation (silicon
*                 resets on the level); the analog sees only the bridges' rail value until then
*   t_en          EN rises (default WCNT = 4); the output is held on until t_off, 600 ns later (well past 400 ns),
*                 and the final power is the average of the last 100 ns before t_off
*                 (the post script checks that it is flat)
*   t_off         EN falls during full output: drains ring down
*   t_off+20 ns   an EN glitch of 15 ns, shorter than a REFCLK cycle, while the network still rings
*   t_re          re-enable; the run ends after READY and the output have come back
* Figures (tools/post.py burst): wake_ns, pout_dbm (fundamental, final window, after READY), ready_ns,
* reen_ready_ns, vdd_max_v, and over the whole run hv_vgd_max_v, hv_vds_max_v, lv_vmax_v from every sg13_hv and
* sg13_lv device's terminals.
.include design/pa_top.spice
.param coil_kdc=0.4
.param f0=2.4e9 tc={1/f0} tedge=30p
.param wcnt=4
* counts under 4 wait for the slow divider (rtl/pa_seq.sv, N_SLOW): the re-enable is then followed longer
.param slow={wcnt >= 4 ? 0 : 1}
.param t_en=20n t_off={t_en+600n} t_re={t_off+60n} tstop={t_re+240n+slow*120n}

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

* sequencer, co-simulated
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/pa_seq.vvp"]
.model tolog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model toana dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
aadc [en refclk w2 w1 w0] [d_en d_ck d_w2 d_w1 d_w0] tolog
aseq [d_en d_ck d_w2 d_w1 d_w0] [d_bias d_buf d_fc d_drv d_rdy] seq
adac [d_bias d_buf d_fc d_drv d_rdy] [bias_on buf_en fc drv_en ready_i] toana
xdut vdd_int vdd_int 0 rfip rfin rfo bias_on buf_en fc drv_en pa_ana
xrdy ready ready_i vdd_int 0 sg13g2_buf_2
xcrdy ready 0 cparasitic c=50f

.options method=gear reltol=1e-4
.options interp
.tran 5p {tstop} 0 5p
.control
set num_threads=1
run
write burst.raw
echo "f0 2.4e9" > burst.par
echo "rload 50" >> burst.par
echo "final_window 100e-9" >> burst.par
.endc
.end
