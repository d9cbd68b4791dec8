# eurburst-classe-pa

A burst-mode 2.4 GHz Class-E power amplifier hard macro for a low-power radio SoC on IHP SG13G2. It takes a
differential carrier, an enable, a 32 MHz reference and a 3-bit wake count, drives single-ended RF into 50 ohm
and raises READY once its output is up. It powers down between packets. Its distinguishing technique is
charging acceleration of the common-gate bias: at wake-up a PMOS drives the cascode gate bias VCG to its target
for a counted number of reference cycles, then hands it back to a slow rppd divider.

Specification (customer's): at least 12 dBm into 50 ohm and 25 % PAE at every corner after extraction, wake-up
within 400 ns, at most 5 uA when off, device stress inside the kit's ratings, at most 150 mW at typical. Supply
1.0 to 1.1 V, -40 to 85 C. The limits are locked in `signoff/classe_pa.limits.toml`.

Status: the whole chain works on transistors at every corner, sequencer co-simulated, with pa_core and pa_cgbias as
drawn and extracted and the rest as schematics. A duty loop in each driver holds the switch gates at 44.7 to 46.1 %
at every corner (pa, extracted core, the run named below) and at 44.1 to 46.3 % over the 10 tt mismatch samples
(pa with the schematic core, the duty loop's own `--samples 10` run). On the extracted core the specification's main rows are not met: pout is under
12 dBm at ss_hot and ss_cold and PAE under 25 % at ss_hot and ff_hot, the CG well's bias ripples by 120 to 215 mV
inside the well, and the stack's on-resistance misses its row at ss_hot (figures below; causes in
`doc/design_review.rst` R12, R20, R23). Both drawn cells pass DRC and LVS. The model, the sequencer's self-checking
bench and flow, and two planted faults (the model's and the logic's) are not built. Every open item stands in
`signoff/pending` with its reason. The last CI run (56e89e1) stopped the burst at tt at its 50-minute allowance, a
FAIL; the allowances are now longer (`notes/bench-burst-drawn-bias-time-out.md`) and that has not yet been through
CI. Only SIGNOFF PASS is a sign-off; SIGNOFF OPEN is not.

## Block diagram

```
          Cc (in pa_buf)                               pa_outnet (coils are lumped models, design/coil.spice)
 RFIP ──┤├── pa_buf ── pa_drv ── GP ─┐             ┌─────────────────────────────────────────────────────┐
 RFIN ──┤├── pa_buf ── pa_drv ── GN ─┤  pa_core    │ DP ─┬─ L0/2 ─┐  CT ─ Lch (Q 30) ─ VDD (damped decap)   │
             ▲ BUF_EN   ▲ DRV_EN     ├─ M1/M2 lv ──┤     C0       ├─ CT                                  │
 EN ─────┐   │          │            │  M3/M4 hv   │ DN ─┴─ L0/2 ─┘                                      │
 REFCLK ─┤ pa_seq (SV) ─┴── FC, BIAS_ON ─► pa_cgbias ── VCG ─► M3/M4 gates                              │
 WCNT ───┘   └─► READY                  │ DP ─ Cs ─ BP ─ La ─┬─ RFO ─► 50 ohm   Cb BP-VSS, Lb BN-VSS     │
                                        │ DN ─ Cs ─ BN ─ Ca ─┘  (lattice balun)                          │
                                        └─────────────────────────────────────────────────────────────────┘
```

Each sequencer output reaches the analog blocks through a kit sg13g2_buf_2 on transistors (`design/pa_top.spice`).

## Signal interface (pa_top)

| Port | Dir | What |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.1 V; the benches feed it through 0.5 nH and 0.1 ohm (one bond wire) |
| RFIP, RFIN | in | differential carrier, each side 0.5 V peak-to-peak, 30 ps edges, from 50 ohm; AC-coupled inside |
| EN | in | asynchronous enable, active high; low = power-down and reset of the sequencer |
| REFCLK | in | 32 MHz reference; may run or stop, high or low, while EN is low (blocked by a NAND2 on EN, then the kit's clock-gating cell); the sequencer counts its falling edges |
| WCNT[2:0] | in | fast-charge window in REFCLK cycles; default 4 (125 ns); counts under 4 wait 48 cycles (1.5 us) for the slow dividers |
| RFO | out | single-ended RF into 50 ohm |
| READY | out | rises two REFCLK cycles after the drivers start; falls at once when EN falls |

## Key results

**The present design, pa bench (extracted pa_core and pa_cgbias, the rest schematics).** Typed from the post
logs of the run `signoff run signoff/classe_pa.toml` inside `.ci/run` on a clean clone of 56e89e1 (folder
/tmp/ci_clone/build/signoff/classe_pa); its burst, pdn and sample runs had not finished when this was written, so
the generated table below is still the one of the run of 58dbd8c (schematic core, open-loop 56 % duty, the earlier
network), kept for the schematic figures beside these. In that run pa_core's configuration ended SIGNOFF OPEN (its
ron row, pending) and pa_cgbias's SIGNOFF PASS.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_dbm | 14.12 | 11.61 | 11.75 | 14.79 | 15.22 |
| pae_pct | 29.31 | 23.95 | 26.82 | 24.85 | 28.15 |
| pdc_mw | 87.82 | 60.05 | 55.46 | 120.8 | 117.8 |
| pdrv_mw | 21.39 | 17.22 | 17.16 | 25.82 | 25.66 |
| h2_dbc | -27.41 | -30.61 | -24.42 | -19.15 | -19.05 |
| duty_pct_p | 45.75 | 45.93 | 46.05 | 45.09 | 45.22 |
| duty_pct_n | 45.49 | 45.83 | 46.07 | 44.74 | 45.11 |
| vd_on_v | 1.743 | 1.412 | 1.324 | 2.113 | 2.112 |
| vbb_ripple_mv | 152.7 | 120.9 | 135.6 | 186.2 | 214.7 |
| vbb_port_ripple_mv | 86.05 | 80.15 | 90.34 | 125.4 | 139.1 |

Schematic (run of 58dbd8c): pout_dbm 16.1 / 13.61 / 14.2 / 16.57 / 17.18, pae_pct 32.58 / 26.83 / 32.07 / 27.51 /
31.42 at the same corners.

<!-- results:start -->
Generated by `tools/results_table.py` from the run `signoff run signoff/classe_pa.toml` (its folder /tmp/ci_clone/build/signoff/classe_pa, a clean clone of 58dbd8c under `.ci/run`, 52.5 minutes in all). Every figure comes from transistor-level ngspice runs of the schematics (view: schematic); nothing is extracted yet.

**pa**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_dbm | 16.1 | 13.61 | 14.2 | 16.57 | 17.18 |
| pae_pct | 32.58 | 26.83 | 32.07 | 27.51 | 31.42 |
| pdc_mw | 124.9 | 85.15 | 81.72 | 164.8 | 165.8 |
| pdrv_mw | 19.01 | 15.59 | 15.44 | 22.8 | 22.54 |
| h2_dbc | -21.59 | -25.47 | -21.44 | -16.04 | -15.79 |
| duty_pct_p | 57.04 | 56.87 | 56.53 | 56.35 | 56.5 |
| duty_pct_n | 56.76 | 56.91 | 56.76 | 56.08 | 56.18 |
| vd_on_v | 1.959 | 1.545 | 1.492 | 2.368 | 2.455 |
| vbb_ripple_mv | 4.858 | 5 | 7.141 | 11.79 | 12.27 |

**burst**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns | 248.8 | 260.4 | 277.1 | 237.5 | 241.2 |
| pout_dbm | 16.39 | 13.65 | 14.28 | 16.97 | 17.58 |
| ready_ns | 282 | 282.1 | 282.1 | 281.9 | 281.9 |
| ready_margin_ns | 33.25 | 21.67 | 5.007 | 44.45 | 40.7 |
| duty_ready_pct_p | 56.93 | 56.43 | 55 | 56.33 | 56.47 |
| duty_ready_pct_n | 56.65 | 56.47 | 55.2 | 56.08 | 56.19 |
| vdd_max_v | 1.066 | 1.005 | 1.009 | 1.115 | 1.117 |
| hv_vgd_max_v | 1.199 | 1.038 | 1.028 | 1.534 | 1.661 |
| hv_vds_max_v | 1.764 | 1.377 | 1.496 | 2.013 | 2.184 |
| lv_vmax_v | 1.242 | 1.176 | 1.195 | 1.286 | 1.293 |

**pdn**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.246 |
| idd_w1_ua | 1.244 |
| idd_w2_ua | 1.244 |
| idd_w3_ua | 1.243 |
| idd_w4_ua | 1.246 |
| idd_w5_ua | 1.246 |

**pdnburst**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.338 |

**bufloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 85.25 | 82.49 | 77.75 | 90.43 | 87.23 |

**bufstart**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_ns | 31.53 | 44.15 | 59.2 | 19.36 | 23.53 |
| duty_pct | 56.58 | 56.87 | 56.81 | 55.73 | 56.17 |

Status of each row, as the run printed it (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at 2.4 GHz into 50 ohm, extracted core, transistors | at least 12 | 13.605 | dBm | ss_hot | 13.605 | 17.177 | met on the schematic |
| Power-added efficiency, driver included, extracted core, transistors | at least 25 | 26.831 | % | ss_hot | 26.831 | 32.581 | met on the schematic |
| Enable rising to cycle-averaged output power within 1 dB of final, default count, sequencer co-simulated | at most 400 | 277.08 | ns | ss_cold | 237.5 | 277.08 | met on the schematic |
| Power-down supply current, transistors | at most 5 | 1.2459 | uA | ff_hot | 1.2459 | 1.2459 | met on the schematic |
| Peak gate-drain voltage on any sg13_hv device over a whole burst, wake-up and power-down included | at most 3.3 | 1.6614 | V | ff_cold | 1.5338 | 1.6614 | met on the schematic |
| Peak drain-source voltage on any sg13_hv device over a whole burst | at most 3.6 | 2.1844 | V | ff_cold | 2.0126 | 2.1844 | met on the schematic |
| Peak voltage across any terminal pair of any sg13_lv device over a whole burst | at most 1.3 | 1.2928 | V | ff_cold | 1.2856 | 1.2928 | met on the schematic |
| Total supply power while transmitting, transistors | at most 150 | 124.89 | mW | tt | 124.89 | 124.89 | met on the schematic |
| Model output power against the extracted transistors at the same corner, absolute difference | at most 1 |  | dB |  |  |  | not measured |
| Whole circuit from power-down: ready raised and settled output power, sequencer co-simulated | at least 12 | 16.39 | dBm | tt | 16.39 | 16.39 | met on the schematic |
| Whole circuit from power-down at every corner: ready raised and settled output power | at least 12 | 13.654 | dBm | ss_hot | 13.654 | 17.576 | met on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 77.752 | deg | ss_cold | 77.752 | 90.434 | met on the schematic |
| Input buffer from its enable to output duty cycle within 2 points of final | at most 100 | 59.198 | ns | ss_cold | 19.364 | 59.198 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer routed with the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output power at the worst corner, extracted | at least 14 | 13.605 | dBm | ss_hot | 13.605 | 17.177 | missed on the schematic (stretch) |
| Second harmonic under the fixed-seed mismatch run | at most -30 | -20.267 | dBc | tt sample 8 | -23.334 | -20.267 | missed on the schematic (stretch) |
| Power-down supply current 300 ns after a burst, REFCLK running and held high, carrier on | at most 5 | 1.3384 | uA | ff_hot | 1.3384 | 1.3384 | met on the schematic |
| Switch-gate duty, positive side, at VDD/2 (R13) | at least 43, at most 47 | 57.04 | % | tt | 56.353 | 57.04 | missed on the schematic |
| Switch-gate duty, negative side, at VDD/2 (R13) | at least 43, at most 47 | 56.914 | % | ss_hot | 56.08 | 56.914 | missed on the schematic |
| Switch-gate duty, positive side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 58.147 | % | tt sample 6 | 56.738 | 58.147 | missed on the schematic |
| Switch-gate duty, negative side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 58.204 | % | tt sample 8 | 55.525 | 58.204 | missed on the schematic |
| Drain voltage at the switch's turn-on, worse side (R12: zero-voltage turn-on) | at most 0.3 | 2.4552 | V | ff_cold | 1.4922 | 2.4552 | missed on the schematic |
| Peak-to-peak ripple on the CG well bias VBB while transmitting (R23) | at most 20 | 12.269 | mV | ff_cold | 4.8577 | 12.269 | met on the schematic |
| READY no earlier than the output within 1 dB of final (R17) | at least 0 | 5.0072 | ns | ss_cold | 5.0072 | 44.45 | met on the schematic |

Minutes per bench in that run (one ngspice thread a run, up to 8 runs side by side):

| Bench | Runs | Longest run | Sum |
|---|---|---|---|
| pa | 15 | 6.0 | 42.0 |
| burst | 5 | 42.2 | 189.9 |
| pdn | 1 | 30.7 | 30.7 |
| pdnburst | 1 | 33.5 | 33.5 |
| bufloop | 5 | 0.0 | 0.1 |
| bufstart | 5 | 1.4 | 6.2 |
<!-- results:end -->

Charging acceleration: with the default count RUN starts when the 125 ns fast window ends, and the burst's wake_ns
above is that case. With WCNT under 4 the sequencer waits 48 reference cycles (1.5 us) for the slow dividers alone
(the VBB divider's time constant is 330 ns, `notes/pa_cgbias-slow-path-strength.md`). `make wcnt0` runs that case;
it was not run on this design (the last record, 327 ns at N_SLOW = 8, belongs to the first cut's core).

## Layout

| Cell | Drawn by | Checks (configuration) | State |
|---|---|---|---|
| pa_core | `layout/draw.tcl` (Magic, `make layout`): CS and CG pairs in ABBA common-centroid columns with end dummies, the CG pair in one isolated p-well inside a deep n-well ring, drains on TopMetal | `signoff/pa_core.toml`: DRC (the kit's KLayout deck and Magic), LVS, extraction with resistance, the stack's on-resistance row, the planted layout fault | DRC and LVS pass (`make signoff-pa-core`, run outside CI; the rest of that run was stopped unfinished on this design) |
| pa_cgbias | the same script: VCG and VBB dividers, switches and clamps in one row over a 5 x 5 MIM decap array (13 units on VCG, 12 on VBB), 475 x 500 um | `signoff/pa_cgbias.toml`: DRC, LVS, extraction with resistance, the VCG and VBB ratio rows (bench/cgbias_vcg.sp) | SIGNOFF PASS (`signoff run signoff/pa_cgbias.toml`, 28 s): vcg_ratio 0.9948 to 0.9949, vbb_ratio 0.4488 to 0.4514 extracted at the five corners |

![pa_core](doc/pa_core_layout.png)
![pa_cgbias](doc/pa_cgbias_layout.png)

## Building and testing

Tools the project needs, all on the machine's image: `signoff` (the project's sign-off command), ngspice 45 (with
its ivlng code model for d_cosim), xschem, Icarus Verilog, Yosys (with read_slang), Magic, Netgen, KLayout, Python 3
with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and checks the rest.

- `make`: netlists the leaf schematics, compiles and synthesises the sequencer, then runs the typical
  whole-circuit burst (`signoff sim signoff/classe_pa.toml burst --corner tt`) and prints its figures.
- `make test`: the test command, what CI runs: the measurement scripts' tests (pytest), the layouts and their
  netlists for simulation, then `signoff run` on each configuration in `signoff/` (`classe_pa`, `pa_core`,
  `pa_cgbias`), whole, side by side (logs in build/signoff-logs/).
- `make layout`: pa_core and pa_cgbias drawn by Magic into build/layout/ (GDS is never committed); `make pex`:
  their netlists for simulation (`layout/pa_core_pex.py`; `layout/merge_fingers.py` for pa_cgbias).
- `make signoff-pa-core`: `signoff run signoff/pa_core.toml` alone (about 18 minutes, 14 of them Magic's
  extraction with resistance).
- `make crossings`: each block's shortest bench at five crossings of the corners (a record, `doc/crossings.md`).
- `make wcnt0`: the burst at tt with WCNT = 0 (a record, not a gate).

`signoff run` ends with its verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands on a row of `signoff/pending`, with its reason.

## Layout of the repository

| Folder | What |
|---|---|
| `design/` | xschem leaf cells (`pa_buf`, `pa_drv`, `pa_core`, `pa_cgbias`, `pa_outnet`), `coil.spice` and its symbol, `pa_top.spice` (hand-written levels above) |
| `rtl/` | `pa_seq.sv`, the wake-up sequencer; `pa_clkgate.sv`, its REFCLK block (the kit's NAND2 and clock-gating cell) |
| `layout/` | `draw.tcl`, the Magic script that draws pa_core and pa_cgbias; `extract_c.tcl` (Magic's devices and capacitance), `pa_core_pex.py` (pa_core's netlist for simulation: the wiring's and p-well's resistance from the drawing) and `merge_fingers.py` (pa_cgbias's: each device's fingers as one instance); `extblock.py`, `png.py` (the layout plots in doc/) |
| `flow/` | `synth_seq.tcl`: Yosys synthesis of the sequencer to sg13g2 cells (for the pdn bench) |
| `bench/` | ngspice decks: `pa`, `burst`, `pdn`, `pdnburst`, `bufloop`, `bufstart`, `dutyloop`; `core_ron`, `cgbias_vcg` for the drawn cells |
| `tools/` | measurement scripts (raw files, harmonics, duty, envelope and wake time, device stress), the burst's save list, the gate-netlist to SPICE generator, the xschem netlister, this table's generator |
| `tests/` | pytest tests of the scripts; `cases/` inputs the project writes; `faults/` planted faults (deliberate test bugs applied by signoff to a copy) |
| `signoff/` | configurations (`classe_pa`, `pa_core`, `pa_cgbias`), copy of the locked limits, `pending`; `records/`: configurations of the records run outside CI (crossings, WCNT 0) |
| `doc/` | `design_review.rst`: the design review's findings R1 to R24 and the second review's cases, with the runs that close them; `crossings.md`; the layout plots |
| `notes/` | one short note per design failure met, with cause and fix |

## Benches and what they measure

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| pa | pa_ana (buffers, drivers, core, bias, network) with every control high, from the operating point; 160 carrier cycles; figures over the last 30, which must agree with the 30 before | pout_dbm, pae_pct, pdc_mw, pdrv_mw, pin_mw, h2_dbc, duty_pct_p, duty_pct_n, vd_on_v, vbb_ripple_mv |
| burst | pa_ana with the sequencer co-simulated (d_cosim, Icarus): EN rises just after a REFCLK fall (the worst phase), 600 ns on, EN falls, a 15 ns EN glitch during ring-down, re-enable; stress on the simulator's own time points | wake_ns, pout_dbm, ready_ns, ready_margin_ns, duty_ready_pct_p/n, reen_ready_ns, vdd_max_v, hv_vgd_max_v, hv_vds_max_v, lv_vmax_v |
| pdn | pa_top with the sequencer as sg13g2 cells on transistors, EN low; windows of two REFCLK cycles, 300 ns after the carrier moved: carrier off with REFCLK running, held high, held low; carrier on with REFCLK running, held high | idd_ua (worst window), idd_wN_ua |
| pdnburst | as pdn, carrier on: a burst through READY, then EN low; one window 300 ns later, REFCLK running | idd_ua |
| bufloop | one pa_buf at its operating point, self-bias loop broken by a Middlebrook probe (.ac) | pm_deg |
| bufstart | pa_buf, pa_drv and a switch from EN rising with the carrier on; fails unless the duty loop has settled | settle_ns, duty_pct, pdrv_mw, trise_ps, tfall_ps, ioff_drv_ua |
| dutyloop | as bufstart, the duty loop opened in a transient by eight 4 mV tones (5 to 120 MHz) in series at the switch gate; then the control forced to each end | pm_deg, fc_mhz, duty_min_pct, duty_max_pct |
| core_ron (pa_core) | the drawn core alone (Magic rc), one side on, 20 mA into its drain | ron_ohm |
| cgbias_vcg (pa_cgbias) | the drawn bias cell alone (Magic rc), BIAS_ON high, FC low | vcg_ratio, vbb_ratio |

The coil model's DC resistance (`kdc`) is 1 (its RF resistance) in pa and pdn, conservative for power, and 0.4 in
burst, conservative for drain stress (`design/coil.spice`).
