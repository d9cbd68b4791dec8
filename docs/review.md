# Design review: findings R1 to R11 and the runs that close them

Each finding of the design review (its text is in the shared design review, not copied here), the design's
answer, and the test or run that shows it closed, or why it is open. Figures are schematic (transistors, no
extraction) unless said. Runs: `signoff run signoff/classe_pa.toml` (the README's table) and the single-bench
runs named in each line, `signoff sim signoff/classe_pa.toml BENCH --corner C --samples 0`.

| Id | Finding (short) | Design answer | Shown by | State |
|---|---|---|---|---|
| R1 | CG device current-limited at ss_cold | VCG = 0.995 VDD (rppd divider, `pa_cgbias`); CG 12 mm as 125 copies (per-instance gate resistance, `notes/pa_core-cg-gate-resistance.md`); CS 1.2 mm so its drop does not eat the CG overdrive. CG bulk on VSS: the kit's isolated p-well (isolbox) is not used in this cut | pa at tt and ss_cold: R1_PA | R1_STATE |
| R2 | Class-E point does not close; mixed formulas | per-side load from searches on the worse of tt and ss_cold: R = 32 ohm (balun by the specification's equations), L0 1.45 nH absorbs the hv drain capacitance (sub-optimum, current-limited operation: `notes/pa_outnet-load-55-ohm.md`) | pa at tt and ss_cold: pout, pae, pdc (R1 line) | R2_STATE |
| R3 | driver budget 2 to 4 times short | pa prints pdrv_mw beside pae_pct at every corner | pa, every corner: R3_PA | R3_STATE |
| R4 | hv drain-source stress without margin | the drains swing about 2 V peak in normal running (current-limited CG); stress figures over the whole burst | burst at ff_hot and ff_cold: R4_BURST | R4_STATE |
| R5 | full-current steps ring the supply | VDD decap 516 pF, 232 pF of it through a 1 ohm rppd (`pa_outnet`); VCG clamp through rppd, fall time constant 25 to 40 ns (`pa_cgbias`); R5_SOFT | burst vdd_max_v and lv_vmax_v over EN rising and falling: R5_BURST | R5_STATE |
| R6 | without REFCLK the sequencer cannot reach OFF | every flop reset asynchronously by EN low; REFCLK AND EN before any flop; the fast PMOS conducts only on FC AND BIAS_ON (local NAND in `pa_cgbias`) | pdn at ff_hot, windows with REFCLK running and stopped: R6_PDN. The Icarus reset test from X and the pdn run after a supply ramp are not built (pending) | R6_STATE |
| R7 | complement controls had no driver | every block control active high; each cell makes its complements with local inverters (`pa_buf` ENB, `pa_drv` ENB, `pa_cgbias` BONB, FCN, FCE) | pdn at ff_hot (R6 line); burst wake_ns at WCNT 4 (README) and `make wcnt0` | R7_STATE |
| R8 | driver disable fought its last stage | the enable gates the first stage (NAND) and the chain's rail; disabled OUT is low and static; the output NMOS is a keeper | pdn (driver off current inside idd_ua); bufstart off current | R8_STATE |
| R9 | power-down current under-budgeted | buffer stack off by an hv header and a footer; driver chain behind an hv header; REFCLK gated by EN before any flop | pdn at ff_hot, carrier on and off, REFCLK running and stopped: R6_PDN | R9_STATE |
| R10 | EN glitch restarted the switches into a ringing drain | drv_en and ready fall asynchronously and rise only from synchronised state after OFF | burst: a 15 ns EN glitch 20 ns after EN falls; the post script fails if READY rises before the re-enable; stress figures include it. The sequencer bench's glitch cases are not built (pending) | R10_STATE |
| R11 | CI time | burst 920 ns, pa 100 cycles from the operating point, pdn 180 ns; minutes per bench in the README | CI log and the README's table of bench minutes | R11_STATE |
