# Design review: findings R1 to R11 and the runs that close them

Each finding of the design review (its text is in the shared design review, not copied here), the design's
answer, and the test or run that shows it closed, or why it is open. Figures are schematic (transistors, no
extraction) unless said. Runs: `signoff run signoff/classe_pa.toml` (the README's table) and the single-bench
runs named in each line, `signoff sim signoff/classe_pa.toml BENCH --corner C --samples 0`.

| Id | Finding (short) | Design answer | Shown by | State |
|---|---|---|---|---|
| R1 | CG device current-limited at ss_cold | VCG = 0.995 VDD (rppd divider, `pa_cgbias`); CG 12 mm as 125 copies (per-instance gate resistance, `notes/pa_core-cg-gate-resistance.md`); CS 1.2 mm so its drop does not eat the CG overdrive. CG bulk on VSS: the kit's isolated p-well (isolbox) is not used in this cut | pa at tt and ss_cold: pa tt 14.9 dBm, 26.2 % PAE, 118 mW; ss_cold and ss_hot give no settled value (pulse loss in the driver chain, `notes/pa_top-ss-pulse-loss.md`); burst ss_hot 13.0 dBm | open: the CG device is still the limit (pout at ss, PAE at ff); the slow-corner pa run does not settle |
| R2 | Class-E point does not close; mixed formulas | per-side load from searches on the worse of tt and ss_cold: R = 32 ohm (balun by the specification's equations), L0 1.45 nH absorbs the hv drain capacitance (sub-optimum, current-limited operation: `notes/pa_outnet-load-55-ohm.md`) | pa at tt and ss_cold: pout, pae, pdc (R1 line) | open: drain efficiency 25 to 36 %, not a Class-E point; pae missed at ff_hot (20.3 %) and ff_cold (23.0 %) |
| R3 | driver budget 2 to 4 times short | pa prints pdrv_mw beside pae_pct at every corner | pa, every corner: pdrv_mw 19.3 mW at tt, 23.2 mW at ff_hot (both sides) beside pae_pct 26.2 % and 20.3 % | shown (the figure is printed at every corner that settles); driver power is within the 18 to 20 mW budget at tt only |
| R4 | hv drain-source stress without margin | the drains swing about 2 V peak in normal running (current-limited CG); stress figures over the whole burst | burst at ff_hot and ff_cold: hv_vds_max_v 2.11 V (ff_hot), 2.26 V (ff_cold); hv_vgd_max_v 1.55 and 1.66 V | closed for this cut (limit 3.6 and 3.3 V); the duty is 57 % at tt, not the planned 45 % |
| R5 | full-current steps ring the supply | VDD decap 516 pF, 232 pF of it through a 1 ohm rppd (`pa_outnet`); VCG clamp through rppd, fall time constant 25 to 40 ns (`pa_cgbias`); soft start and stop of the stack current in `pa_drv` (last-stage rail ramped over 10 to 20 ns, `notes/pa_top-supply-overshoot-at-run.md`) | burst vdd_max_v and lv_vmax_v over EN rising and falling: vdd_max_v 1.06 V tt, 1.12 V ff_hot and ff_cold; lv_vmax_v 1.295 V ff_hot, 1.297 V ff_cold (limit 1.3 V) | closed with 3 to 5 mV of margin on stress_lv; the 1.2 V design target is not met |
| R6 | without REFCLK the sequencer cannot reach OFF | every flop reset asynchronously by EN low; REFCLK AND EN before any flop; the fast PMOS conducts only on FC AND BIAS_ON (local NAND in `pa_cgbias`) | pdn at ff_hot, windows with REFCLK running and stopped: idd_ua 1.22 uA at ff_hot, worst of the four windows (1.1 to 1.2 uA each). The Icarus reset test from X and the pdn run after a supply ramp are not built (pending) | closed in pdn; the reset test from X and the supply-ramp run are pending |
| R7 | complement controls had no driver | every block control active high; each cell makes its complements with local inverters (`pa_buf` ENB, `pa_drv` ENB, `pa_cgbias` BONB, FCN, FCE) | pdn at ff_hot (R6 line); burst wake_ns at WCNT 4 (README) and `make wcnt0` | closed: pdn meets 5 uA; burst wakes at WCNT 4 (and the WCNT 0 record in the README) |
| R8 | driver disable fought its last stage | the enable gates the first stage (NAND) and the chain's rail; disabled OUT is low and static; the output NMOS is a keeper | pdn (driver off current inside idd_ua); bufstart off current | closed: idd_ua 1.22 uA at ff_hot with the drivers off |
| R9 | power-down current under-budgeted | buffer stack off by an hv header and a footer; driver chain behind an hv header; REFCLK gated by EN before any flop | pdn at ff_hot, carrier on and off, REFCLK running and stopped: idd_ua 1.22 uA at ff_hot, worst of the four windows (1.1 to 1.2 uA each) | closed: 1.22 uA against the 3 uA target and the 5 uA row |
| R10 | EN glitch restarted the switches into a ringing drain | drv_en and ready fall asynchronously and rise only from synchronised state after OFF | burst: a 15 ns EN glitch 20 ns after EN falls; the post script fails if READY rises before the re-enable; stress figures include it. The sequencer bench's glitch cases are not built (pending) | closed in burst at every corner that settles (READY stays low through the glitch; reen_ready_ns 201 ns); the sequencer bench is pending |
| R11 | CI time | burst 920 ns, pa 100 cycles from the operating point, pdn 180 ns; minutes per bench in the README | CI log and the README's table of bench minutes | shown: the signoff run took 19 minutes on 8 cores (burst 19 min a corner, pdn 11 min, pa under 1 min a run) |
