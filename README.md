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
drawn and extracted and the rest as schematics. A duty loop in each driver holds the switch gates at 44.6 to 45.7 %
at every corner and 44.0 to 46.2 % over the 10 tt mismatch samples (pa, the run named below). On the extracted core
the specification's main rows are not all met: pout is 11.85 dBm at ss_hot (at least 12) and PAE 24.80 % at ss_hot
and 24.64 % at ff_hot (at least 25); the CG well's bias ripples by 74 to 131 mV inside the well, and the stack's
on-resistance misses its row at ss_hot (figures below; causes in `doc/design_review.rst` R12, R20, R23). Wake-up,
power-down current and device stress are met at every corner. Both drawn cells pass DRC and LVS. The model, the
sequencer's self-checking bench and flow, and two planted faults (the model's and the logic's) are not built. Every
open item stands in `signoff/pending` with its reason. CI (`.ci/run`) took 68 minutes on 8 cores, over its 30-minute
aim. Only SIGNOFF PASS is a sign-off; SIGNOFF OPEN is not.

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

The run: `.ci/run` on a clean clone of 60a78ff (HOME empty; 04:14 to 05:23 UTC, 68 minutes in all, on 8 cores with
up to four other ngspice jobs beside it), whose `signoff run signoff/classe_pa.toml` ended SIGNOFF OPEN (every
failing row pending), pa_core's SIGNOFF OPEN (its ron row, pending) and pa_cgbias's SIGNOFF PASS. The commits after
60a78ff change comments, docs, `signoff/pending` reasons, `.ci/run`'s tool checks, classe_pa's core count (7 to 8) and
the form of `layout/merge_fingers.py` (the same netlist out), not the circuits or the benches.
The tables below are generated from its folder. The figures are extracted for pa_core and pa_cgbias and schematic
for the rest; the schematic core's figures, from the run of 58dbd8c (open-loop 56 % duty, the earlier network), were
pout_dbm 16.1 / 13.61 / 14.2 / 16.57 / 17.18 and pae_pct 32.58 / 26.83 / 32.07 / 27.51 / 31.42 at tt / ss_hot /
ss_cold / ff_hot / ff_cold. pa_cgbias is simulated with its fingers merged and without its wiring resistance; with
Magic's rc extraction pa gave 11.61 dBm at ss_hot and 11.75 at ss_cold (`notes/layout-pa_cgbias-extraction-in-classe_pa.md`).

<!-- results:start -->
Generated by `tools/results_table.py` from the run `signoff run signoff/classe_pa.toml` (its folder /tmp/ci_clone/build/signoff/classe_pa). Every figure comes from transistor-level ngspice runs with pa_core and pa_cgbias as drawn and extracted, every other cell as its schematic (a row that signoff prints 'on the schematic' had at least one schematic cell in its run).

**pa**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_dbm | 14.21 | 11.85 | 12.13 | 14.78 | 15.23 |
| pae_pct | 29.47 | 24.8 | 28.3 | 24.64 | 27.94 |
| pdc_mw | 89.15 | 61.41 | 57.39 | 121.7 | 118.9 |
| pdrv_mw | 21.4 | 17.24 | 17.19 | 25.84 | 25.67 |
| h2_dbc | -29.16 | -27.72 | -23.59 | -19.89 | -19.86 |
| duty_pct_p | 45.55 | 45.6 | 45.72 | 44.94 | 45.05 |
| duty_pct_n | 45.25 | 45.49 | 45.74 | 44.59 | 44.95 |
| vd_on_v | 1.709 | 1.399 | 1.318 | 2.06 | 2.05 |
| vbb_ripple_mv | 98.57 | 73.75 | 74.9 | 125.1 | 131.2 |

**burst**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns | 249.6 | 262.5 | 280 | 237.5 | 243.3 |
| pout_dbm | 14.35 | 11.83 | 12.12 | 15 | 15.44 |
| ready_ns | 282 | 282.1 | 282.1 | 281.9 | 281.9 |
| ready_margin_ns | 32.42 | 19.58 | 2.09 | 44.45 | 38.62 |
| duty_ready_pct_p | 45.72 | 45.81 | 45.07 | 45.18 | 45.05 |
| duty_ready_pct_n | 45.7 | 45.82 | 45.06 | 45.15 | 45.02 |
| vdd_max_v | 1.055 | 1.043 | 1.078 | 1.106 | 1.106 |
| hv_vgd_max_v | 1.207 | 1.038 | 1.077 | 1.351 | 1.495 |
| hv_vds_max_v | 1.651 | 1.304 | 1.672 | 1.704 | 1.846 |
| lv_vmax_v | 1.208 | 1.157 | 1.184 | 1.252 | 1.257 |

**pdn**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.854 |
| idd_w1_ua | 1.85 |
| idd_w2_ua | 1.85 |
| idd_w3_ua | 1.849 |
| idd_w4_ua | 1.853 |
| idd_w5_ua | 1.854 |

**pdnburst**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.901 |

**bufloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 83.84 | 80.65 | 76.07 | 89.47 | 86.12 |

**bufstart**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_ns | 36.97 | 42.51 | 59.64 | 41.89 | 32.74 |
| duty_pct | 45.39 | 45.87 | 46.3 | 44.43 | 44.95 |
| pdrv_mw | 9.648 | 7.917 | 7.939 | 11.31 | 11.4 |
| trise_ps | 87.4 | 111.6 | 110.5 | 70.4 | 65.5 |
| tfall_ps | 70 | 95.7 | 92.7 | 61.3 | 54.7 |

**dutyloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 83.02 | 78.73 | 68.44 | 84.57 | 84.2 |
| duty_min_pct | 23.16 | 0 | 0 | 36.92 | 37.36 |
| duty_max_pct | 62.16 | 85.18 | 100 | 58.31 | 59.55 |

Status of each row, as the run printed it (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at 2.4 GHz into 50 ohm, extracted core, transistors | at least 12 | 11.851 | dBm | ss_hot | 11.851 | 15.226 | missed on the schematic |
| Power-added efficiency, driver included, extracted core, transistors | at least 25 | 24.642 | % | ff_hot | 24.642 | 29.468 | missed on the schematic |
| Enable rising to cycle-averaged output power within 1 dB of final, default count, sequencer co-simulated | at most 400 | 280 | ns | ss_cold | 237.5 | 280 | met on the schematic |
| Power-down supply current, transistors | at most 5 | 1.8537 | uA | ff_hot | 1.8537 | 1.8537 | met on the schematic |
| Peak gate-drain voltage on any sg13_hv device over a whole burst, wake-up and power-down included | at most 3.3 | 1.4954 | V | ff_cold | 1.3512 | 1.4954 | met on the schematic |
| Peak drain-source voltage on any sg13_hv device over a whole burst | at most 3.6 | 1.8461 | V | ff_cold | 1.7036 | 1.8461 | met on the schematic |
| Peak voltage across any terminal pair of any sg13_lv device over a whole burst | at most 1.3 | 1.2571 | V | ff_cold | 1.2519 | 1.2571 | met on the schematic |
| Total supply power while transmitting, transistors | at most 150 | 89.152 | mW | tt | 89.152 | 89.152 | met on the schematic |
| Model output power against the extracted transistors at the same corner, absolute difference | at most 1 |  | dB |  |  |  | not measured |
| Whole circuit from power-down: ready raised and settled output power, sequencer co-simulated | at least 12 | 14.353 | dBm | tt | 14.353 | 14.353 | met on the schematic |
| Whole circuit from power-down at every corner: ready raised and settled output power | at least 12 | 11.833 | dBm | ss_hot | 11.833 | 15.445 | missed on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 76.066 | deg | ss_cold | 76.066 | 89.472 | met on the schematic |
| Input buffer from its enable to output duty cycle within 2 points of final | at most 100 | 59.64 | ns | ss_cold | 32.742 | 59.64 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer routed with the kit's stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Output power at the worst corner, extracted | at least 14 | 11.851 | dBm | ss_hot | 11.851 | 15.226 | missed on the schematic (stretch) |
| Second harmonic under the fixed-seed mismatch run | at most -30 | -27.028 | dBc | tt sample 10 | -33.83 | -27.028 | missed on the schematic (stretch) |
| Power-down supply current 300 ns after a burst, REFCLK running and held high, carrier on | at most 5 | 1.9014 | uA | ff_hot | 1.9014 | 1.9014 | met on the schematic |
| Switch-gate duty, positive side, at VDD/2 (R13) | at least 43, at most 47 | 45.715 | % | ss_cold | 44.942 | 45.715 | met on the schematic |
| Switch-gate duty, negative side, at VDD/2 (R13) | at least 43, at most 47 | 45.736 | % | ss_cold | 44.587 | 45.736 | met on the schematic |
| Switch-gate duty, positive side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.032 | % | tt sample 2 | 44.533 | 46.032 | met on the schematic |
| Switch-gate duty, negative side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.171 | % | tt sample 10 | 44.007 | 46.171 | met on the schematic |
| Drain voltage at the switch's turn-on, worse side (R12: zero-voltage turn-on) | at most 0.3 | 2.0601 | V | ff_hot | 1.3183 | 2.0601 | missed on the schematic |
| Peak-to-peak ripple on the CG well bias VBB while transmitting (R23) | at most 20 | 131.19 | mV | ff_cold | 73.754 | 131.19 | missed on the schematic |
| READY no earlier than the output within 1 dB of final (R17) | at least 0 | 2.0904 | ns | ss_cold | 2.0904 | 44.45 | met on the schematic |
| Settled switch-gate duty of one side from enable, duty loop closed (R13) | at least 43, at most 47 | 46.303 | % | ss_cold | 44.433 | 46.303 | met on the schematic |
| The chain passes the carrier at ss, -40 C and 0.90 V, with the settled duty in range (R14) | at least 43, at most 47 |  | % |  |  |  | not measured |
| Phase margin of the duty loop in pa_drv, carrier running (R13) | at least 60 | 68.441 | deg | ss_cold | 68.441 | 84.567 | met on the schematic |
| Switch-gate duty with the duty loop's control at its duty-down end: 45 - 15 % or less (R22) | at most 30 | 37.358 | % | ff_cold | 0 | 37.358 | missed on the schematic |
| Switch-gate duty with the duty loop's control at its duty-up end: 45 + 15 % or more (R22) | at least 60 | 58.308 | % | ff_hot | 58.308 | 100 | missed on the schematic |

Minutes per bench in that run (one ngspice thread a run, up to 8 runs side by side):

| Bench | Runs | Longest run | Sum |
|---|---|---|---|
| pa | 15 | 2.8 | 28.2 |
| burst | 5 | 40.3 | 170.3 |
| pdn | 1 | 36.9 | 36.9 |
| pdnburst | 1 | 34.1 | 34.1 |
| bufloop | 5 | 0.0 | 0.1 |
| bufstart | 6 | 2.8 | 14.3 |
| dutyloop | 5 | 5.1 | 22.9 |
<!-- results:end -->

Charging acceleration: with the default count RUN starts when the 125 ns fast window ends, and the burst's wake_ns
above is that case. With WCNT under 4 the sequencer waits 48 reference cycles (1.5 us) for the slow dividers alone
(the VBB divider's time constant is 330 ns, `notes/pa_cgbias-slow-path-strength.md`). `make wcnt0` runs that case;
it was not run on this design (the last record, 327 ns at N_SLOW = 8, belongs to the first cut's core).

## Layout

| Cell | Drawn by | Checks (configuration) | State |
|---|---|---|---|
| pa_core | `layout/draw.tcl` (Magic, `make layout`): CS and CG pairs in ABBA common-centroid columns with end dummies, the CG pair in one isolated p-well inside a deep n-well ring, drains on TopMetal | `signoff/pa_core.toml`: DRC (the kit's KLayout deck and Magic), LVS, extraction with resistance, the stack's on-resistance row, the planted layout fault | DRC, LVS, extraction and the planted layout fault pass; ron 2.198 ohm at ss_hot on Magic's rc extraction (at most 2.0, pending): SIGNOFF OPEN in the run named above |
| pa_cgbias | the same script: VCG and VBB dividers, switches and clamps in one row over a 5 x 5 MIM decap array (13 units on VCG, 12 on VBB), 475 x 500 um | `signoff/pa_cgbias.toml`: DRC, LVS, extraction with resistance, the VCG and VBB ratio rows (bench/cgbias_vcg.sp) | SIGNOFF PASS in the run named above: vcg_ratio and vbb_ratio met at the five corners on its rc extraction (`signoff run signoff/pa_cgbias.toml`, under 2 minutes) |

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
