# eurburst-classe-pa

A burst-mode 2.4 GHz Class-E power amplifier hard macro for a low-power radio SoC on IHP SG13G2. It takes a
differential carrier, an enable, a 32 MHz reference and a 3-bit wake count, drives single-ended RF into 50 ohm
and raises READY once its output is up. It powers down between packets. Its distinguishing technique is
charging acceleration of the common-gate bias: at wake-up a PMOS drives the cascode gate bias VCG to its target
for a counted number of reference cycles, then hands it back to a slow rppd divider.

Specification (customer's): at least 12 dBm into 50 ohm and 25 % PAE at every corner after extraction, wake-up
within 400 ns, at most 5 uA when off, device stress inside the kit's ratings, at most 150 mW at typical. Supply
1.0 to 1.1 V, -40 to 85 C. The limits are locked in `signoff/classe_pa.limits.toml`.

Status: every part of the specification is built. The whole chain works on transistors at every corner, sequencer
co-simulated, with pa_core and pa_cgbias as drawn and extracted and the rest as schematics; the Python model
(`model/`) meets its row against the extracted transistors at every corner; the sequencer passes its self-checking
bench and reset test from X and goes through the kit's stock OpenROAD flow with no violation and positive slack;
the four planted faults (two in circuits, one of them the model's, one in the layout, one in the logic) are caught.
The datasheet is `doc/datasheet.md`. In the run named below (Key results): pout 12.30 to 15.54 dBm and PAE 26.1 to
31.4 % on the extracted core at the five corners, wake-up 237.9 to 281.7 ns with READY 16 to 60 ns after it,
power-down current at most 1.91 uA, stress inside its rows, the model within 0.10 to 0.95 dB of the transistors
(high at every corner), the driver-jitter estimate 68 to 138 fs rms. Not met, each a project row in
`signoff/pending` with its cause and its attempts: the CG well's bias ripples by 76 to 135 mV inside the well (at
most 20), the drain is at 1.3 to 2.0 V when the switch turns on (at most 0.3), the duty loop's range at the fast
corners, the chain at ss -40 C and 0.90 V, the drive's 21.6 mW at tt (at most 18), the supply's 0.88 V dip at the
re-enable at ss_cold (at least 0.95), and the stack's on-resistance at ss_hot (`doc/design_review.rst` R12, R14,
R22, R23, R29, R38). The extracted netlists that CI simulates are a stand-in: Magic's own rc extraction of both
cells gave about 5 points more PAE at ss_hot and ff_hot on an earlier revision (the design review's R25, not yet
reconciled), so the margins below are the stand-in's. CI takes 34 to 39 minutes on 8 cores, over its 30-minute
aim: pdn (24 to 27 minutes, a burst then 300 ns of power-down with the sequencer's cells on transistors) and the faults
after it set it. The sg13_hv cascode's drain-bulk peak over a burst is up to 2.08 V (ff_cold), over the 1.6 V that
the kit's SOA card lists as a warning; the specification's stress rows are met (datasheet, Stress). Only SIGNOFF
PASS is a sign-off; SIGNOFF OPEN is not.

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
| WCNT[2:0] | in | fast-charge window in REFCLK cycles; default 4 (125 ns); counts 1 to 7 charge for that many cycles, then start the drivers; 0 turns acceleration off and waits 48 cycles (1.5 us) for the slow dividers |
| RFO | out | single-ended RF into 50 ohm |
| READY | out | rises on the REFCLK rise 2.5 cycles (78 ns) after the drivers start, about 298 ns after EN at the default count; falls at once when EN falls. READY's 10 ns margin over the output's 1 dB point holds for a REFCLK duty of 27 % or more |

## Key results

The run: `.ci/run` on a clean clone of db26987 with a copy of the shared folder beside it (CI=true, HOME empty;
21:57 to 22:36 UTC, 39 minutes in all, on 8 cores, exit 0). Its `signoff run signoff/classe_pa.toml` ended SIGNOFF
OPEN (every failing row pending; the lock compared and equal; the faults fault_circuit, fault_logic and
fault_circuit_model caught), pa_core's
SIGNOFF OPEN (its ron row, pending; fault_layout caught) and pa_cgbias's SIGNOFF PASS. The commits after db26987
change only this README, the datasheet and the design review. The run before it, on 382b351 (the same circuits, 34
minutes), gave the same figures and failed only on the fault fault_circuit_model, whose slip was then made smaller
(`tests/faults/pa_outnet_c0_wide.patch`). The tables below are generated from its folder. The figures are
extracted for pa_core and pa_cgbias and schematic for the rest; the model's figures (bench model) come from the
model, beside the transistors' pout in the same run; seq and flow from the RTL and the routed gate netlist.
pa_cgbias is simulated with its fingers merged and without its wiring resistance. **With Magic's rc extraction of
pa_cgbias instead (outside CI, on the circuits of 478207e, before the drive's stages 3 to 5 were cut) PAE at ss_hot
was 24.91 %, under its 25 % row**, and pout 12.22 dBm at ss_hot, 12.50 at ss_cold: the decap array's metal feed to
VBB lets the well ripple more (117 against 77 mV) and cost about 0.9 points of PAE there
(`notes/layout-pa_cgbias-extraction-in-classe_pa.md`); not rerun on this revision. The row pae is met in CI on the
merged netlist only.

<!-- results:start -->
Generated by `tools/results_table.py` from the run `signoff run signoff/classe_pa.toml` (its folder /tmp/cit6/main/build/signoff/classe_pa). The circuit benches' figures come from transistor-level ngspice runs with pa_core and pa_cgbias as drawn and extracted, every other cell as its schematic (a row that signoff prints 'on the schematic' had at least one schematic cell in its run); the model bench's pout_model_dbm, pae_model_pct, wake_model_ns and pout_err_db from the Python model (its block figures and pout_pa_dbm from transistors in the same run); seq from the RTL in Icarus; flow from the routed gate netlist in OpenROAD.

**pa**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_dbm | 14.59 | 12.3 | 12.66 | 15.11 | 15.54 |
| pae_pct | 31.36 | 26.1 | 30.01 | 26.57 | 30.02 |
| pdc_mw | 91.5 | 64.74 | 61.22 | 121.7 | 119.1 |
| pdrv_mw | 21.63 | 17.2 | 17.03 | 26.25 | 25.98 |
| h2_dbc | -26.89 | -26.12 | -22.89 | -20.35 | -20.09 |
| duty_pct_p | 46.27 | 46.38 | 46.48 | 45.91 | 45.62 |
| duty_pct_n | 45.64 | 46.23 | 46.44 | 45.19 | 45.37 |
| vd_on_v | 1.649 | 1.352 | 1.273 | 1.994 | 1.965 |
| vbb_ripple_mv | 102.1 | 75.97 | 76.25 | 129.7 | 135.5 |

**burst**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns | 250 | 262.9 | 281.7 | 237.9 | 243.3 |
| pout_dbm | 14.72 | 12.23 | 12.61 | 15.3 | 15.73 |
| ready_ns | 297.6 | 297.7 | 297.7 | 297.6 | 297.6 |
| ready_margin_ns | 47.63 | 34.79 | 16.05 | 59.66 | 54.24 |
| duty_ready_pct_p | 46.1 | 46.4 | 46.44 | 45.76 | 45.53 |
| duty_ready_pct_n | 46.07 | 46.37 | 46.41 | 45.73 | 45.49 |
| vdd_max_v | 1.055 | 1.004 | 1.133 | 1.106 | 1.106 |
| vdd_min_v | 1.035 | 0.9855 | 0.8769 | 1.078 | 1.079 |
| hv_vgd_max_v | 1.24 | 1.036 | 1.187 | 1.411 | 1.532 |
| hv_vds_max_v | 1.683 | 1.457 | 1.827 | 1.749 | 1.876 |
| hv_vdb_max_v | 1.773 | 1.446 | 1.726 | 1.929 | 2.08 |
| lv_vmax_v | 1.208 | 1.158 | 1.233 | 1.252 | 1.257 |

**pdn**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.906 |

**pdnoff**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.863 |
| idd_w1_ua | 1.862 |
| idd_w2_ua | 1.863 |
| idd_w3_ua | 1.862 |

**pdncar**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.867 |
| idd_w1_ua | 1.867 |
| idd_w2_ua | 1.867 |

**bufloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 83.84 | 80.65 | 76.07 | 89.47 | 86.12 |

**bufstart**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_ns | 38.22 | 40.01 | 58.39 | 45.22 | 31.91 |
| duty_pct | 45.74 | 46.36 | 46.69 | 44.93 | 45.29 |
| pdrv_mw | 9.713 | 7.88 | 7.884 | 11.47 | 11.51 |
| trise_ps | 91 | 117.5 | 117.2 | 73.2 | 68 |
| tfall_ps | 49.1 | 68.6 | 66.2 | 41.3 | 36.8 |

**dutyloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 84.64 | 79 | 68.57 | 87.65 | 85.53 |
| duty_min_pct | 27.59 | 0 | 0 | 38.72 | 39.25 |
| duty_max_pct | 60.06 | 88.84 | 100 | 56.36 | 57.62 |

**model**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_err_db | 0.3181 | 0.948 | 0.7958 | 0.2111 | 0.1002 |
| pout_model_dbm | 14.91 | 13.25 | 13.46 | 15.32 | 15.64 |
| pout_pa_dbm | 14.59 | 12.3 | 12.66 | 15.11 | 15.54 |
| pae_model_pct | 32.14 | 30.77 | 32.93 | 27.76 | 29.78 |
| ron_ohm | 1.487 | 2.092 | 1.592 | 1.469 | 1.099 |
| cd_0v_pf | 20.08 | 19.45 | 19.72 | 20.43 | 20.72 |
| cd_vdd_pf | 4.617 | 4.641 | 4.632 | 4.597 | 4.605 |
| rd_ohm | 1.158 | 1.247 | 1.213 | 1.101 | 1.074 |
| coil_loss_mw | 11.33 | 6.924 | 7.147 | 14.32 | 15.23 |
| wake_model_ns | 260.6 | 272.1 | 271.5 | 240.1 | 245.5 |

**jitter**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| jitter_est_fs | 93.67 | 138.3 | 115.1 | 93.45 | 68.43 |

**seq**

| Figure | tt |
|---|---|
| failures | 0 |
| checks | 2.82e+04 |
| unknown_outputs | 0 |

**flow**

| Figure | tt |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 14.26 |
| hold_slack_ns | 0.1019 |

Status of each row, as the run printed it (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power at 2.4 GHz into 50 ohm, extracted core, transistors | at least 12 | 12.301 | dBm | ss_hot | 12.301 | 15.544 | met on the schematic |
| Power-added efficiency, driver included, extracted core, transistors | at least 25 | 26.102 | % | ss_hot | 26.102 | 31.359 | met on the schematic |
| Enable rising to cycle-averaged output power within 1 dB of final, default count, sequencer co-simulated | at most 400 | 281.67 | ns | ss_cold | 237.92 | 281.67 | met on the schematic |
| Power-down supply current, transistors | at most 5 | 1.9064 | uA | ff_hot | 1.9064 | 1.9064 | met on the schematic |
| Peak gate-drain voltage on any sg13_hv device over a whole burst, wake-up and power-down included | at most 3.3 | 1.5316 | V | ff_cold | 1.4111 | 1.5316 | met on the schematic |
| Peak drain-source voltage on any sg13_hv device over a whole burst | at most 3.6 | 1.876 | V | ff_cold | 1.7494 | 1.876 | met on the schematic |
| Peak voltage across any terminal pair of any sg13_lv device over a whole burst | at most 1.3 | 1.2569 | V | ff_cold | 1.2518 | 1.2569 | met on the schematic |
| Total supply power while transmitting, transistors | at most 150 | 91.498 | mW | tt | 91.498 | 91.498 | met on the schematic |
| Model output power against the extracted transistors at the same corner, absolute difference | at most 1 | 0.94799 | dB | ss_hot | 0.10016 | 0.94799 | met on the schematic |
| Whole circuit from power-down: ready raised and settled output power, sequencer co-simulated | at least 12 | 14.717 | dBm | tt | 14.717 | 14.717 | met on the schematic |
| Whole circuit from power-down at every corner: ready raised and settled output power | at least 12 | 12.233 | dBm | ss_hot | 12.233 | 15.734 | met on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 76.066 | deg | ss_cold | 76.066 | 89.472 | met on the schematic |
| Input buffer from its enable to output duty cycle within 2 points of final | at most 100 | 58.39 | ns | ss_cold | 31.907 | 58.39 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer routed with the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 | 14.26 | ns | tt | 14.26 | 14.26 | met |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1019 | ns | tt | 0.1019 | 0.1019 | met |
| Output power at the worst corner, extracted | at least 14 | 12.301 | dBm | ss_hot | 12.301 | 15.544 | missed on the schematic (stretch) |
| Second harmonic under the fixed-seed mismatch run | at most -30 | -25.546 | dBc | tt sample 10 | -28.529 | -25.546 | missed on the schematic (stretch) |
| Power-down supply current from the operating point, carrier off, REFCLK running, held high and held low | at most 5 | 1.8626 | uA | ff_hot | 1.8626 | 1.8626 | met on the schematic |
| Power-down supply current from the operating point, carrier on, REFCLK running and held high | at most 5 | 1.8667 | uA | ff_hot | 1.8667 | 1.8667 | met on the schematic |
| Switch-gate duty, positive side, at VDD/2 (R13) | at least 43, at most 47 | 46.484 | % | ss_cold | 45.618 | 46.484 | met on the schematic |
| Switch-gate duty, negative side, at VDD/2 (R13) | at least 43, at most 47 | 46.441 | % | ss_cold | 45.193 | 46.441 | met on the schematic |
| Switch-gate duty, positive side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.757 | % | tt sample 2 | 45.234 | 46.757 | met on the schematic |
| Switch-gate duty, negative side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.564 | % | tt sample 10 | 44.398 | 46.564 | met on the schematic |
| Drain voltage at the switch's turn-on, worse side (R12: zero-voltage turn-on) | at most 0.3 | 1.9942 | V | ff_hot | 1.2734 | 1.9942 | missed on the schematic |
| Peak-to-peak ripple on the CG well bias VBB while transmitting (R23) | at most 20 | 135.48 | mV | ff_cold | 75.97 | 135.48 | missed on the schematic |
| READY at least 10 ns after the output is within 1 dB of final (R17, R28) | at least 10 | 16.049 | ns | ss_cold | 16.049 | 59.661 | met on the schematic |
| Internal supply's minimum over a burst, both enables included, behind one bond wire (R29) | at least 0.95 | 0.87687 | V | ss_cold | 0.87687 | 1.0793 | missed on the schematic |
| Drive power, both pa_buf and pa_drv, transmitting (R38) | at most 18 | 21.633 | mW | tt | 21.633 | 21.633 | missed on the schematic |
| Settled switch-gate duty of one side from enable, duty loop closed (R13) | at least 43, at most 47 | 46.69 | % | ss_cold | 44.927 | 46.69 | met on the schematic |
| The chain passes the carrier at ss, -40 C and 0.90 V, with the settled duty in range (R14) | at least 43, at most 47 |  | % |  |  |  | not measured |
| Driver jitter at the switch gate, rms, an estimate from .noise with each stage at its trip point | at most 1000 | 138.26 | fs | ss_hot | 68.432 | 138.26 | met on the schematic |
| Phase margin of the duty loop in pa_drv, carrier running (R13) | at least 60 | 68.568 | deg | ss_cold | 68.568 | 87.651 | met on the schematic |
| Switch-gate duty with the duty loop's control at its duty-down end: 45 - 15 % or less (R22) | at most 30 | 39.247 | % | ff_cold | 0 | 39.247 | missed on the schematic |
| Switch-gate duty with the duty loop's control at its duty-up end: 45 + 15 % or more (R22) | at least 60 | 56.359 | % | ff_hot | 56.359 | 100 | missed on the schematic |

Minutes per bench in that run (one ngspice thread a run, up to 8 runs side by side):

| Bench | Runs | Longest run | Sum |
|---|---|---|---|
| pa | 15 | 1.6 | 18.3 |
| burst | 5 | 13.8 | 65.4 |
| pdn | 1 | 27.2 | 27.2 |
| pdnoff | 1 | 2.2 | 2.2 |
| pdncar | 1 | 12.7 | 12.7 |
| bufloop | 5 | 0.0 | 0.1 |
| bufstart | 6 | 2.1 | 10.7 |
| dutyloop | 5 | 3.7 | 17.4 |
| model | 5 | 3.5 | 16.3 |
| jitter | 5 | 1.4 | 6.5 |
| seq | 1 | 0.0 | 0.0 |
| flow | 1 | 2.1 | 2.1 |
<!-- results:end -->

Charging acceleration: with the default count RUN starts when the 125 ns fast window ends, and the burst's wake_ns
above is that case. Counts 1 to 7 each charge for their own window; count 0 waits 48 reference cycles (1.5 us) for
the slow dividers alone (the VBB divider's time constant is 330 ns, `notes/pa_cgbias-slow-path-strength.md`). The
WCNT sweep on transistors (`make wcnt-sweep`, bench wake at tt, pa_core and pa_cgbias extracted, the rest
schematic; run on the sequencer of this revision with the drive before its stages 3 to 5 were cut;
`doc/wcnt_sweep.csv`), wake / READY in ns, VCG and VBB below their final values when the drivers start:

| WCNT | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| wake_ns | 1625 | 158.3 | 187.9 | 218.8 | 250.0 | 281.2 | 312.5 | 343.8 |
| ready_ns | 1673 | 203.9 | 235.1 | 266.4 | 297.6 | 328.9 | 360.1 | 391.4 |
| VCG / VBB low at the start, % | -0.24 / -0.77 | 9.9 / 16.2 | 0.67 / 2.9 | -0.27 / 0.52 | -0.42 / -1.16 | -0.42 / -1.22 | -0.41 / -1.23 | -0.40 / -1.24 |

Every count settles at 14.78 dBm. Count 1 is too short for the bias: it starts the drivers with VCG 9.9 % and VBB
16.2 % low, which its 1 dB wake time of 158 ns does not show; count 2 leaves VBB 2.9 % low.

## Layout

| Cell | Drawn by | Checks (configuration) | State |
|---|---|---|---|
| pa_core | `layout/draw.tcl` (Magic, `make layout`): CS and CG pairs in ABBA common-centroid columns with end dummies, the CG pair in one isolated p-well inside a deep n-well ring, drains on TopMetal | `signoff/pa_core.toml`: DRC (the kit's KLayout deck and Magic), LVS, extraction with resistance, the stack's on-resistance row, the planted layout fault | DRC, LVS, extraction and the planted layout fault pass; ron 2.198 ohm at ss_hot on Magic's rc extraction (at most 2.0, pending): SIGNOFF OPEN in the run named above |
| pa_cgbias | the same script: VCG and VBB dividers, switches and clamps in one row over a 5 x 5 MIM decap array (13 units on VCG, 12 on VBB), 475 x 500 um | `signoff/pa_cgbias.toml`: DRC, LVS, extraction with resistance, the VCG and VBB ratio rows (bench/cgbias_vcg.sp) | SIGNOFF PASS in the run named above: vcg_ratio and vbb_ratio met at the five corners on its rc extraction (`signoff run signoff/pa_cgbias.toml`, under 2 minutes) |

![pa_core](doc/pa_core_layout.png)
![pa_cgbias](doc/pa_cgbias_layout.png)

## Building and testing

Tools the project needs, all on the machine's image: `signoff` (the project's sign-off command), ngspice 45 (with
its ivlng code model for d_cosim), xschem, Icarus Verilog, Yosys (with read_slang), OpenROAD and its stock flow
scripts (`$FLOW_HOME`), Magic, Netgen, KLayout, Python 3 with numpy, pytest and matplotlib (the datasheet's plots),
and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and checks the rest.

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
- `make seq`: the sequencer's self-checking bench and reset test from X (under a second); `make flow`: pa_seq
  through the kit's stock OpenROAD flow into build/flow/ (about a minute on 2 cores).
- `make model`: the model bench at tt (about 2.5 minutes); `make model-records`: the model against supply and
  temperature and the wake time against WCNT, with transistor points beside it (a record, about 10 minutes; CSVs
  copied to `doc/records/`).
- `make wcnt-sweep`: bench wake at tt for WCNT 0 to 7, three at a time (a record, about 70 minutes;
  `doc/wcnt_sweep.csv`); `make wcnt0`: the whole burst at tt with WCNT = 0 (a record, not a gate).
- `make ramp`: the supply ramp at power-up at ff_hot, EN low (a record, about 4 minutes).
- The datasheet's plots: `tools/plots.py` (waves, supply, wake) from the runs that the datasheet names.

`signoff run` ends with its verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item stands on a row of `signoff/pending`, with its reason.

## Layout of the repository

| Folder | What |
|---|---|
| `design/` | xschem leaf cells (`pa_buf`, `pa_drv`, `pa_core`, `pa_cgbias`, `pa_outnet`), `coil.spice` and its symbol, `pa_top.spice` (hand-written levels above) |
| `rtl/` | `pa_seq.sv`, the wake-up sequencer; `pa_clkgate.sv`, its REFCLK block (the kit's NAND2 and clock-gating cell) |
| `layout/` | `draw.tcl`, the Magic script that draws pa_core and pa_cgbias; `extract_c.tcl` (Magic's devices and capacitance), `pa_core_pex.py` (pa_core's netlist for simulation: the wiring's and p-well's resistance from the drawing) and `merge_fingers.py` (pa_cgbias's: each device's fingers as one instance); `extblock.py`, `png.py` (the layout plots in doc/) |
| `model/` | the Python model: `switch.py`, `coil.py`, `network.py`, `circuit.py` (the state equations' solver), `classe.py` (the periodic steady state), `drive.py`, `wake.py`; `bench.py`, the command bench `model`; `records.py` |
| `flow/` | `synth_seq.tcl`: Yosys synthesis of the sequencer to sg13g2 cells (for the pdn bench); `flow.sh`, `config.mk`, `pa_seq.sdc`, `sta_corner.tcl` and the track and route settings: the stock OpenROAD flow on pa_seq |
| `bench/` | ngspice decks: `pa`, `burst`, `pdn`, `pdnoff`, `pdncar`, `bufloop`, `bufstart`, `dutyloop`, `jitter`, `wake`, `ramp`; `model_switch`, `model_drive`, `model_wake` (the model's block benches); `core_ron`, `cgbias_vcg` for the drawn cells; `tb_pa_seq.sv`, the sequencer's Icarus bench |
| `tools/` | measurement scripts (raw files, harmonics, duty, envelope and wake time, device stress, jitter, the flow's figures), the burst's save list, the gate-netlist to SPICE generator, the xschem netlister, this table's generator (`results_table.py`, also the datasheet's), the WCNT table and the datasheet's plots |
| `tests/` | pytest tests of the scripts; `cases/` inputs the project writes; `faults/` planted faults (deliberate test bugs applied by signoff to a copy) |
| `signoff/` | configurations (`classe_pa`, `pa_core`, `pa_cgbias`), copy of the locked limits, `pending`; `records/`: configurations of the records run outside CI (crossings, WCNT, the model's sweeps, the supply ramp) |
| `doc/` | `datasheet.md`; `design_review.rst`: the design review's findings R1 to R24 and the second review's cases, with the runs that close them; `crossings.md`; `wcnt_sweep.csv` and `records/` (the records' figures); the datasheet's plots |
| `notes/` | one short note per design failure met, with cause and fix |

## Benches and what they measure

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| pa | pa_ana (buffers, drivers, core, bias, network) with every control high, from the operating point; 160 carrier cycles; figures over the last 30, which must agree with the 30 before | pout_dbm, pae_pct, pdc_mw, pdrv_mw, pin_mw, h2_dbc, duty_pct_p, duty_pct_n, vd_on_v, vbb_ripple_mv |
| burst | pa_ana with the sequencer co-simulated (d_cosim, Icarus): EN rises just after a REFCLK fall (the worst phase), 450 ns on, EN falls, a 15 ns EN glitch during ring-down, re-enable; stress on the simulator's own time points; ngspice's default trtol (`set xtrtol=7`, notes/bench-burst-xspice-trtol.md) | wake_ns, pout_dbm, ready_ns, ready_margin_ns, duty_ready_pct_p/n, reen_ready_ns, vdd_max_v, vdd_min_v, hv_vgd_max_v, hv_vds_max_v, hv_vdb_max_v, lv_vmax_v |
| pdn | pa_top with the sequencer as sg13g2 cells on transistors, carrier on: a burst through READY, then EN low; one window of two REFCLK cycles 300 ns later, REFCLK running | idd_ua |
| pdnoff | as pdn, EN low from the operating point, carrier off; windows of two REFCLK cycles, 300 ns after the start, then 30 ns after REFCLK moved: REFCLK running, held high, held low | idd_ua (worst window), idd_wN_ua |
| pdncar | as pdnoff, carrier on: REFCLK running, held high | idd_ua (worst window), idd_wN_ua |
| bufloop | one pa_buf at its operating point, self-bias loop broken by a Middlebrook probe (.ac) | pm_deg |
| bufstart | pa_buf, pa_drv and a switch from EN rising with the carrier on; fails unless the duty loop has settled | settle_ns, duty_pct, pdrv_mw, trise_ps, tfall_ps, ioff_drv_ua |
| dutyloop | as bufstart, the duty loop opened in a transient by eight 4 mV tones (5 to 120 MHz) in series at the switch gate; then the control forced to each end | pm_deg, fc_mhz, duty_min_pct, duty_max_pct |
| core_ron (pa_core) | the drawn core alone (Magic rc), one side on, 20 mA into its drain | ron_ohm |
| model | command: pa_outnet's parts at the corner, the stack's I(Vds, Vg) and its drain as series R and C(Vds) at f0 (extracted core), the drive from DRV_EN, the bias paths' charging (extracted pa_cgbias); the model's steady state; bench/pa.sp's circuit on transistors | pout_err_db, pout_model_dbm, pout_pa_dbm, pae_model_pct, ron_ohm, cd_0v_pf, cd_vdd_pf, rd_ohm, coil_loss_mw, wake_model_ns |
| jitter | pa_buf, pa_drv and one switch; each stage held at its trip point, .noise over 1 kHz to 1 THz divided by its slope at VDD/2, rms over the stages (an estimate) | jitter_est_fs |
| seq | command, no corners: Icarus self-checking bench of rtl/pa_seq.sv (WCNT 0 to 7, EN at 32 phases, EN glitches, EN falling in FAST and RUN, REFCLK stopped high and low, WCNT changed mid-burst) and reset test from X | failures, checks, unknown_outputs |
| flow | command, no corners: pa_seq through the kit's stock OpenROAD flow, routed timing at the slow and fast Liberty each alone, 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |
| wake (record) | as burst, one enable held until READY plus 250 ns; at WCNT 0 to 7 | wake_ns, pout_dbm, ready_ns, ready_margin_ns |
| ramp (record) | pa_top with the sequencer as cells, EN low, VDD 0 to 1.1 V in 1 us at ff_hot, REFCLK running, then held low | each control's peak, idd_ua |
| cgbias_vcg (pa_cgbias) | the drawn bias cell alone (Magic rc), BIAS_ON high, FC low | vcg_ratio, vbb_ratio |

The coil model's DC resistance (`kdc`) is 1 (its RF resistance) in pa and pdn, conservative for power, and 0.4 in
burst, conservative for drain stress (`design/coil.spice`).
