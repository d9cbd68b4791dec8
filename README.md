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
The datasheet is `doc/datasheet.md`. In the run named below (Key results): pout 12.34 to 15.58 dBm and PAE 26.2 to
31.3 % on the extracted core at the five corners, wake-up 238.3 to 279.6 ns with READY 18 to 59 ns after it, the
internal supply at least 0.991 V over a burst, power-down current at most 1.91 uA, stress inside its rows, the
model within 0.11 to 0.95 dB of the transistors (high at every corner), the driver-jitter estimate 68 to 138 fs
rms. Not met, each a project row in `signoff/pending` with its cause and three recorded attempts: the CG well's
bias ripples by 76 to 137 mV inside the well (at most 20), the drain is at 1.3 to 2.0 V when the switch turns on
(at most 0.3), the duty loop's range at the fast corners, the chain at ss -40 C and 0.90 V, the drive's 21.9 mW at
tt (at most 18), and the stack's on-resistance, 2.131 ohm at ss_hot (at most 2.0), which a wider CS met at a cost
in PAE and drive power that was not taken (`doc/design_review.rst` R12, R14, R22, R23, R38). The extracted netlists
that CI simulates are a stand-in: Magic's own rc extraction of both cells gave about 5 points more PAE at ss_hot
and ff_hot on an earlier revision (the design review's R25, not yet reconciled), and it gives a higher second
harmonic at tt and the ff corners, so the margins below are the stand-in's and the h2_dbc figures are not a bound.
CI takes 22 to 31 minutes on 8 cores (its aim is 30; the same decks have run up to 1.7 times longer from one run to
the next on this machine): the bursts (8 to 14 minutes each) and pdn (6 to 11 minutes, a burst then 300 ns of
power-down with the sequencer's cells on transistors) start first, the faults take 5 to 9 minutes after them, and
pa_core's checks run beside them with one job (its ron runs went two at a time). The sg13_hv cascode's drain-bulk
peak over a burst is up to 1.99 V (ff_cold), over the 1.6 V that the kit's SOA card lists as a warning; the
specification's stress rows are met (datasheet, Stress). Only SIGNOFF PASS is a sign-off; SIGNOFF OPEN is not.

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
| EN | in | asynchronous enable, active high; low = power-down and reset of the sequencer; must be low while VDD ramps up (EN low is the sequencer's only reset) |
| REFCLK | in | 32 MHz reference; may run or stop, high or low, while EN is low (blocked by a NAND2 on EN, then the kit's clock-gating cell); the sequencer counts its falling edges |
| WCNT[2:0] | in | fast-charge window in REFCLK cycles; default 4 (125 ns); counts 1 to 7 charge for that many cycles, then start the drivers; 0 turns acceleration off and waits 48 cycles (1.5 us) for the slow dividers |
| RFO | out | single-ended RF into 50 ohm |
| READY | out | rises on the REFCLK rise 2.5 cycles (78 ns) after the drivers start, about 298 ns after EN at the default count; falls at once when EN falls. READY's 10 ns margin over the output's 1 dB point holds for a REFCLK duty of 27 % or more |

## Key results

The run: `.ci/run` on a clean clone of eebf6ba with a copy of the shared folder beside it (CI=true, HOME empty;
15:02:19 to 15:33:12 UTC, 31 minutes in all, on 8 cores, exit 0). Its `signoff run signoff/classe_pa.toml` ended
SIGNOFF OPEN (every failing row pending; the lock compared and equal; the faults fault_circuit, fault_logic and
fault_circuit_model caught), pa_core's SIGNOFF OPEN (its ron row, pending; fault_layout caught) and pa_cgbias's
SIGNOFF PASS. The commits after eebf6ba change only this README, the datasheet and the notes. The run before it, on d6bbbcb
(the same circuits; the model's drive deck without its shunt), ended classe_pa SIGNOFF FAIL: that deck stopped at
its first step at tt (`notes/bench-model-drive-singular-start.md`). Against the run on ebfd1cd (the same circuits,
22 minutes), pout and PAE agree within 0.01 dB and 0.01 point and the model's error within 0.0002 dB; the
power-down currents moved by up to 0.6 % (pdncar; `notes/bench-pdn-carrier-breakpoints.md`). The tables below are
generated from the eebf6ba run's folder. The figures are extracted for pa_core and pa_cgbias and schematic for the
rest; the model's figures (bench model) come from the model, beside the transistors' pout in the same run; seq and
flow from the RTL and the routed gate netlist. pa_cgbias is simulated with its fingers merged and without its
wiring resistance. **With Magic's rc extraction of pa_cgbias instead (outside CI, on the circuits of 478207e,
before the drive's stages 3 to 5 were cut) PAE at ss_hot was 24.91 %, under its 25 % row**, and pout 12.22 dBm at
ss_hot, 12.50 at ss_cold: the decap array's metal feed to VBB lets the well ripple more (117 against 77 mV) and
cost about 0.9 points of PAE there (`notes/layout-pa_cgbias-extraction-in-classe_pa.md`); not rerun on this
revision. The row pae is met in CI on the merged netlist only.

<!-- results:start -->
Generated by `tools/results_table.py` from the run `signoff run signoff/classe_pa.toml` (its folder /tmp/ci19b/main/build/signoff/classe_pa). The circuit benches' figures come from transistor-level ngspice runs with pa_core and pa_cgbias as drawn and extracted, every other cell as its schematic (a row that signoff prints 'on the schematic' had at least one schematic cell in its run); the model bench's pout_model_dbm, pae_model_pct, wake_model_ns and pout_err_db from the Python model (its block figures and pout_pa_dbm from transistors in the same run); seq from the RTL in Icarus; flow from the routed gate netlist in OpenROAD.

**pa**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_dbm | 14.62 | 12.34 | 12.69 | 15.14 | 15.58 |
| pae_pct | 31.32 | 26.22 | 30.09 | 26.46 | 29.89 |
| pdc_mw | 92.33 | 65.08 | 61.41 | 123.2 | 120.6 |
| pdrv_mw | 21.88 | 17.36 | 17.18 | 26.55 | 26.29 |
| h2_dbc | -26.94 | -26.44 | -23.06 | -20.21 | -19.95 |
| duty_pct_p | 46.3 | 46.41 | 46.51 | 45.91 | 45.65 |
| duty_pct_n | 45.67 | 46.27 | 46.48 | 45.21 | 45.4 |
| vd_on_v | 1.664 | 1.361 | 1.284 | 2.01 | 1.984 |
| vbb_ripple_mv | 102.4 | 76.11 | 76.46 | 131 | 137.1 |

**burst**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns | 253.3 | 270.4 | 279.6 | 238.3 | 242.9 |
| pout_dbm | 14.75 | 12.28 | 12.64 | 15.34 | 15.77 |
| ready_ns | 297.6 | 297.7 | 297.7 | 297.6 | 297.6 |
| ready_margin_ns | 44.3 | 27.29 | 18.13 | 59.24 | 54.66 |
| duty_ready_pct_p | 45.87 | 46.34 | 46.49 | 45.45 | 45.56 |
| duty_ready_pct_n | 45.84 | 46.31 | 46.47 | 45.4 | 45.53 |
| vdd_max_v | 1.055 | 1.004 | 1.004 | 1.106 | 1.106 |
| vdd_min_v | 1.031 | 0.9912 | 0.9913 | 1.079 | 1.078 |
| hv_vgd_max_v | 1.16 | 1.036 | 1.027 | 1.417 | 1.496 |
| hv_vds_max_v | 1.592 | 1.327 | 1.404 | 1.75 | 1.822 |
| hv_vdb_max_v | 1.669 | 1.319 | 1.372 | 1.914 | 1.988 |
| lv_vmax_v | 1.208 | 1.158 | 1.176 | 1.252 | 1.257 |

**pdn**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.907 |

**pdnoff**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.867 |
| idd_w1_ua | 1.866 |
| idd_w2_ua | 1.867 |
| idd_w3_ua | 1.865 |

**pdncar**

| Figure | ff_hot |
|---|---|
| idd_ua | 1.865 |
| idd_w1_ua | 1.864 |
| idd_w2_ua | 1.865 |

**bufloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 83.84 | 80.65 | 76.07 | 89.47 | 86.12 |

**bufstart**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| settle_ns | 29.48 | 44.59 | 54.63 | 33.14 | 28.14 |
| duty_pct | 45.74 | 46.37 | 46.68 | 44.92 | 45.29 |
| pdrv_mw | 9.713 | 7.88 | 7.884 | 11.47 | 11.51 |
| trise_ps | 90.9 | 117.5 | 117.2 | 73.2 | 68 |
| tfall_ps | 49.1 | 68.6 | 66.2 | 41.3 | 36.8 |

**dutyloop**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pm_deg | 84.54 | 78.85 | 68.29 | 87.57 | 85.45 |
| duty_min_pct | 27.59 | 0 | 0 | 38.72 | 39.25 |
| duty_max_pct | 60.06 | 88.84 | 100 | 56.36 | 57.62 |

**model**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| pout_err_db | 0.3264 | 0.9467 | 0.8065 | 0.2181 | 0.1084 |
| pout_model_dbm | 14.95 | 13.29 | 13.49 | 15.36 | 15.69 |
| pout_pa_dbm | 14.62 | 12.34 | 12.69 | 15.14 | 15.58 |
| pae_model_pct | 32.12 | 30.83 | 33 | 27.7 | 29.71 |
| ron_ohm | 1.418 | 2.023 | 1.522 | 1.4 | 1.031 |
| cd_0v_pf | 20.12 | 19.49 | 19.76 | 20.48 | 20.76 |
| cd_vdd_pf | 4.64 | 4.664 | 4.654 | 4.62 | 4.628 |
| rd_ohm | 1.154 | 1.242 | 1.208 | 1.096 | 1.07 |
| coil_loss_mw | 11.47 | 6.997 | 7.214 | 14.52 | 15.44 |
| wake_model_ns | 261.4 | 272.5 | 271.7 | 244.5 | 246.4 |

**jitter**

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| jitter_est_fs | 93.67 | 138.3 | 115.1 | 93.58 | 68.43 |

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
| Output power at 2.4 GHz into 50 ohm, extracted core, transistors | at least 12 | 12.343 | dBm | ss_hot | 12.343 | 15.579 | met on the schematic |
| Power-added efficiency, driver included, extracted core, transistors | at least 25 | 26.221 | % | ss_hot | 26.221 | 31.32 | met on the schematic |
| Enable rising to cycle-averaged output power within 1 dB of final, default count, sequencer co-simulated | at most 400 | 279.58 | ns | ss_cold | 238.33 | 279.58 | met on the schematic |
| Power-down supply current, transistors | at most 5 | 1.9066 | uA | ff_hot | 1.9066 | 1.9066 | met on the schematic |
| Peak gate-drain voltage on any sg13_hv device over a whole burst, wake-up and power-down included | at most 3.3 | 1.4957 | V | ff_cold | 1.4166 | 1.4957 | met on the schematic |
| Peak drain-source voltage on any sg13_hv device over a whole burst | at most 3.6 | 1.8219 | V | ff_cold | 1.7499 | 1.8219 | met on the schematic |
| Peak voltage across any terminal pair of any sg13_lv device over a whole burst | at most 1.3 | 1.2569 | V | ff_cold | 1.2518 | 1.2569 | met on the schematic |
| Total supply power while transmitting, transistors | at most 150 | 92.326 | mW | tt | 92.326 | 92.326 | met on the schematic |
| Model output power against the extracted transistors at the same corner, absolute difference | at most 1 | 0.94671 | dB | ss_hot | 0.10836 | 0.94671 | met on the schematic |
| Whole circuit from power-down: ready raised and settled output power, sequencer co-simulated | at least 12 | 14.752 | dBm | tt | 14.752 | 14.752 | met on the schematic |
| Whole circuit from power-down at every corner: ready raised and settled output power | at least 12 | 12.277 | dBm | ss_hot | 12.277 | 15.774 | met on the schematic |
| Phase margin of the input buffer's self-bias loop | at least 60 | 76.066 | deg | ss_cold | 76.066 | 89.472 | met on the schematic |
| Input buffer from its enable to output duty cycle within 2 points of final | at most 100 | 54.634 | ns | ss_cold | 28.141 | 54.634 | met on the schematic |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer routed with the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack over the slow and fast corners, 5% derate | at least 0 | 14.26 | ns | tt | 14.26 | 14.26 | met |
| Worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1019 | ns | tt | 0.1019 | 0.1019 | met |
| Output power at the worst corner, extracted | at least 14 | 12.343 | dBm | ss_hot | 12.343 | 15.579 | missed on the schematic (stretch) |
| Second harmonic under the fixed-seed mismatch run | at most -30 | -25.147 | dBc | tt sample 6 | -27.496 | -25.147 | missed on the schematic (stretch) |
| Power-down supply current from the operating point, carrier off, REFCLK running, held high and held low | at most 5 | 1.8666 | uA | ff_hot | 1.8666 | 1.8666 | met on the schematic |
| Power-down supply current from the operating point, carrier on, REFCLK running and held high | at most 5 | 1.8648 | uA | ff_hot | 1.8648 | 1.8648 | met on the schematic |
| Switch-gate duty, positive side, at VDD/2 (R13) | at least 43, at most 47 | 46.507 | % | ss_cold | 45.651 | 46.507 | met on the schematic |
| Switch-gate duty, negative side, at VDD/2 (R13) | at least 43, at most 47 | 46.482 | % | ss_cold | 45.206 | 46.482 | met on the schematic |
| Switch-gate duty, positive side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.807 | % | tt sample 2 | 45.285 | 46.807 | met on the schematic |
| Switch-gate duty, negative side, every fixed-seed mismatch sample (R13) | at least 43, at most 47 | 46.866 | % | tt sample 6 | 44.965 | 46.866 | met on the schematic |
| Drain voltage at the switch's turn-on, worse side (R12: zero-voltage turn-on) | at most 0.3 | 2.0097 | V | ff_hot | 1.284 | 2.0097 | missed on the schematic |
| Peak-to-peak ripple on the CG well bias VBB while transmitting (R23) | at most 20 | 137.1 | mV | ff_cold | 76.11 | 137.1 | missed on the schematic |
| READY at least 10 ns after the output is within 1 dB of final (R17, R28) | at least 10 | 18.131 | ns | ss_cold | 18.131 | 59.244 | met on the schematic |
| Internal supply's minimum over a burst, both enables included, behind one bond wire (R29) | at least 0.95 | 0.99124 | V | ss_hot | 0.99124 | 1.0788 | met on the schematic |
| Drive power, both pa_buf and pa_drv, transmitting (R38) | at most 18 | 21.878 | mW | tt | 21.878 | 21.878 | missed on the schematic |
| Settled switch-gate duty of one side from enable, duty loop closed (R13) | at least 43, at most 47 | 46.681 | % | ss_cold | 44.921 | 46.681 | met on the schematic |
| The chain passes the carrier at ss, -40 C and 0.90 V, with the settled duty in range (R14) | at least 43, at most 47 |  | % |  |  |  | not measured |
| Driver jitter at the switch gate, rms, an estimate from .noise with each stage at its trip point | at most 1000 | 138.31 | fs | ss_hot | 68.433 | 138.31 | met on the schematic |
| Phase margin of the duty loop in pa_drv, carrier running (R13) | at least 60 | 68.292 | deg | ss_cold | 68.292 | 87.566 | met on the schematic |
| Switch-gate duty with the duty loop's control at its duty-down end: 45 - 15 % or less (R22) | at most 30 | 39.247 | % | ff_cold | 0 | 39.247 | missed on the schematic |
| Switch-gate duty with the duty loop's control at its duty-up end: 45 + 15 % or more (R22) | at least 60 | 56.359 | % | ff_hot | 56.359 | 100 | missed on the schematic |

Minutes per bench in that run (one ngspice thread a run, two in the model bench; the Makefile's CORES_classe_pa sets how many run side by side):

| Bench | Runs | Longest run | Sum |
|---|---|---|---|
| pa | 15 | 1.4 | 15.3 |
| burst | 5 | 14.2 | 69.8 |
| pdn | 1 | 10.5 | 10.5 |
| pdnoff | 1 | 2.0 | 2.0 |
| pdncar | 1 | 3.3 | 3.3 |
| bufloop | 5 | 0.0 | 0.1 |
| bufstart | 6 | 1.5 | 7.4 |
| dutyloop | 5 | 2.8 | 13.7 |
| model | 5 | 7.5 | 17.9 |
| jitter | 5 | 1.4 | 6.5 |
| seq | 1 | 0.0 | 0.0 |
| flow | 1 | 0.9 | 0.9 |
<!-- results:end -->

Charging acceleration: with the default count RUN starts when the 125 ns fast window ends, and the burst's wake_ns
above is that case. Counts 1 to 7 each charge for their own window; count 0 waits 48 reference cycles (1.5 us) for
the slow dividers alone (the VBB divider's time constant is 330 ns, `notes/pa_cgbias-slow-path-strength.md`). The
WCNT sweep on transistors (`make wcnt-sweep`, bench wake at tt, pa_core and pa_cgbias extracted, the rest
schematic; run on the circuits of the CI run named above; `doc/wcnt_sweep.csv`), wake / READY in ns, VCG and VBB
below their final values when the drivers start:

| WCNT | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| wake_ns | 1629 | 163.3 | 191.2 | 222.1 | 253.3 | 284.6 | 315.8 | 347.1 |
| ready_ns | 1673 | 203.9 | 235.1 | 266.4 | 297.6 | 328.9 | 360.1 | 391.4 |
| VCG / VBB low at the start, % | 0.41 / 0.34 | 10.2 / 17.1 | 1.1 / 4.0 | 0.24 / 1.7 | 0.07 / -0.30 | 0.09 / -0.32 | 0.12 / -0.32 | 0.14 / -0.30 |

Every count settles at 14.76 to 14.77 dBm. Count 1 is too short for the bias: it starts the drivers with VCG 10.2 %
and VBB 17.1 % low, which its 1 dB wake time of 163 ns does not show; count 2 leaves VBB 4.0 % low.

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
- `make signoff-pa-core`: `signoff run signoff/pa_core.toml` alone (about 18 minutes, 10 of them Magic's
  extraction with resistance).
- `make crossings`: each block's shortest bench at five crossings of the corners (a record, `doc/crossings.md`).
- `make seq`: the sequencer's self-checking bench and reset test from X (under a second); `make flow`: pa_seq
  through the kit's stock OpenROAD flow into build/flow/ (about a minute on 2 cores).
- `make model`: the model bench at tt (about 2 minutes, its pa deck beside its block benches); `make model-records`: the model against supply and
  temperature and the wake time against WCNT, with transistor points beside it (a record, about 10 minutes; CSVs
  copied to `doc/records/`).
- `make wcnt-sweep`: bench wake at tt for WCNT 0 to 7, WCNT_JOBS at a time (a record, about 50 minutes at two;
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
| `doc/` | `datasheet.md`; `design_review.rst`: the design review's findings R1 to R38 and the second review's cases, with the runs that close them; `crossings.md`; `wcnt_sweep.csv` and `records/` (the records' figures); the datasheet's plots |
| `notes/` | one short note per design failure met, with cause and fix |

## Benches and what they measure

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| pa | pa_ana (buffers, drivers, core, bias, network) with every control high, from the operating point; 160 carrier cycles; figures over the last 30, which must agree with the 30 before | pout_dbm, pae_pct, pdc_mw, pdrv_mw, pin_mw, h2_dbc, duty_pct_p, duty_pct_n, vd_on_v, vbb_ripple_mv |
| burst | pa_ana with the sequencer co-simulated (d_cosim, Icarus): EN rises just after a REFCLK fall (the worst phase), 450 ns on, EN falls, a 15 ns EN glitch during ring-down, re-enable; stress on the simulator's own time points; ngspice's default trtol (`set xtrtol=7`, notes/bench-burst-xspice-trtol.md) | wake_ns, pout_dbm, ready_ns, ready_margin_ns, duty_ready_pct_p/n, reen_ready_ns, vdd_max_v, vdd_min_v, hv_vgd_max_v, hv_vds_max_v, hv_vdb_max_v, lv_vmax_v |
| pdn | pa_top with the sequencer as sg13g2 cells on transistors, carrier on (its trapezoid as a B source, which sets no breakpoints; trtol 20, notes/bench-pdn-carrier-breakpoints.md): a burst through READY, then EN low; one window of two REFCLK cycles 300 ns later, REFCLK running | idd_ua |
| pdnoff | as pdn, EN low from the operating point, carrier off; windows of two REFCLK cycles, 300 ns after the start, then 30 ns after REFCLK moved: REFCLK running, held high, held low | idd_ua (worst window), idd_wN_ua |
| pdncar | as pdnoff, carrier on as in pdn: REFCLK running, held high | idd_ua (worst window), idd_wN_ua |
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
