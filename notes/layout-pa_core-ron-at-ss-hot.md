# layout pa_core: stack on-resistance over its row at ss_hot once extracted

- Failed: `make signoff-pa-core` (17.8 minutes: DRC, LVS, rc extraction 846 s, ron at five corners 985 s,
  fault_layout caught): ron 2.215 ohm at ss_hot against at most 2.0; tt 1.597, ss_cold 1.689, ff_hot 1.583,
  ff_cold 1.207 ohm (the N side, the worse by 0.03 ohm).
- Cause: the wiring of the 78-instance core. At tt, P side, 20 mA: schematic and Magic's capacitance-only netlist
  1.268 ohm, Magic's rc netlist 1.568. From its node voltages: 1.0 mV between DP and the CG drains, 2.6 mV in
  the cascode columns between the CS drains and the CG sources, 2.2 mV from the CS sources to VSS; the two
  devices' own drops are as in the schematic (12.7 and 12.9 mV).
- Fix: not made (layout/draw.tcl belongs to the layout's owner). The cascode columns are the largest share:
  metal4 and metal3 12.4 um wide, 116 um from the CS rows to the top CG row, at 5 mA a column.
- After the layout changes (metal5 over the VSS and cascode columns, CS gate via arrays, VCG and VBB from both
  edges; layout/draw.tcl), `signoff run -j 1 signoff/pa_core.toml` (make signoff-pa-core with one job, 31
  minutes on a loaded machine: DRC, LVS, rc extraction 1106 s, ron, fault_layout caught): ron 2.198 ohm at ss_hot (still over
  2.0), tt 1.581, ss_cold 1.673, ff_hot 1.568, ff_cold 1.191 ohm (N side). The metal5 took only 0.017 ohm off in
  Magic's extraction; on layout/pa_core_pex.py's netlist, ss_hot P side, the two devices drop 1.86 ohm of 2.06
  (the schematic's 1.873), so the row needs wider devices or less wiring than any drawing of these widths has.
  Not made: a wider CS (1.5 mm would take about 0.16 ohm) costs gate charge at ss_hot with the 45 % duty.
- Attempt two, the wiring at the same widths (layout/draw.tcl): TopMetal1 over each VSS column and each cascode
  column (CS rows to the top CG row, TopVia1 along the metal5 under it, and on the side's SP/SN line), metal5
  between the gate columns over the VSS band with via4 and TopVia1 across it, TopMetal1 over the band and
  TopMetal2 over the band and both gate buses (TopVia2 across the band). `signoff run -j 2 signoff/pa_core.toml`
  (22 minutes: DRC, LVS, rc extraction 476 s, ron, fault_layout caught): ron 2.131 ohm at ss_hot (still over 2.0),
  tt 1.516, ss_cold 1.607, ff_hot 1.504, ff_cold 1.128 ohm (N side; P 2.113 at ss_hot). 0.067 ohm off at ss_hot.
  Where the rest is (Magic's rc netlist, core_ron's N side at tt by hand, each resistor's loss at 20 mA): 0.089
  ohm in the cascode wiring, 0.087 in VSS, 0.062 in the drain; of the cascode and VSS shares, 0.038 and 0.035 are
  in the first resistor from each finger (its contacts, stripe and via1: 3.3 to 5.4 ohm a CS stripe), and about
  0.01 in VSS and 0.03 in DN where the current leaves the port label. Wiring capacitance from Magic's C netlist:
  DP 1761 -> 1790 fF, DN 1774 -> 1807 fF (to the own cascode node 1022 -> 1050 and 1028 -> 1061, the TopMetal1
  columns side by side), cascode nodes 2050 -> 2131 fF; pa (stand-in, ss_hot) 12.34 dBm, 26.2 %.
  layout/pa_core_pex.py now gives 1.408 ohm at tt (N side) against Magic's 1.516: 0.138 ohm of wiring against
  0.246, the same ~0.1 ohm short as before, so pa on it reads that much stack resistance light.
- Attempt three, the CS re-chosen: 6.0 um fingers, 1.44 mm a side (was 5.0 um, 1.2 mm; CG 7.49 mm kept),
  on attempt two's wiring. Tried first, pa on the stand-in netlist (`signoff sim signoff/classe_pa.toml pa
  --corner C --samples 0`, core netlist swapped by hand in the run folder), against attempt two's 12.34 dBm,
  26.22 % (ss_hot) and 15.14 dBm, 26.46 % (ff_hot):
  - CS 1.5 mm (6.25 um): ss_hot 12.65 dBm, 26.62 %; ff_hot 15.33 dBm, 25.85 %; ss_cold duty 47.02 %, over R13's
    47 %. Not taken.
  - CG 8.26 mm (m 86), CS 1.2 mm, on the present network: ss_hot 12.33 dBm, 25.70 %; ff_hot 14.98 dBm, 23.82 %
    (under the 25 % row): the drain capacitance the network is tuned to. Not taken.
  - CS 1.44 mm: drawn and measured below.
  `signoff run -j 2 signoff/pa_core.toml` (16 minutes: DRC, LVS, rc extraction 522 s, ron, fault_layout caught):
  ron 1.945 ohm at ss_hot (met), tt 1.376, ss_cold 1.443, ff_hot 1.368, ff_cold 1.013 ohm (N side; schematic
  1.713, 1.151, 1.214, 1.144, 0.791). The drains' wiring capacitance is unchanged (DP 1790, DN 1807 fF); the
  cascode nodes gain 53 fF of wiring, the gates 11 fF.
  pa on the extracted core, `signoff sim signoff/classe_pa.toml pa --corner ss_hot,ff_hot,tt,ss_cold,ff_cold
  --samples 0` (attempt two in brackets):

  | corner  | pout_dbm        | pae_pct         | pdrv_mw         | duty p / n % | vd_on_v | vbb_ripple_mv |
  |---------|-----------------|-----------------|-----------------|--------------|---------|---------------|
  | ss_hot  | 12.60 (12.34)   | 26.57 (26.22)   | 18.21 (17.36)   | 46.82 / 46.69 | 1.400  | 78.2          |
  | ff_hot  | 15.30 (15.14)   | 25.97 (26.46)   | 28.56 (26.55)   | 46.23 / 45.46 | 2.064  | 136.2         |
  | tt      | 14.78 (14.62)   | 31.03 (31.32)   | 23.37 (21.88)   | 46.73 / 46.03 | 1.719  | 105.4         |
  | ss_cold | 12.86 (12.69)   | 30.33 (30.09)   | 17.97 (17.18)   | 46.94 / 46.90 | 1.324  | 78.1          |
  | ff_cold | 15.71 (15.58)   | 29.36 (29.89)   | 28.37 (26.29)   | 46.04 / 45.76 | 2.045  | 141.7         |

  Output power rises at every corner; PAE rises at ss_hot and ss_cold and falls by 0.3 to 0.5 points at tt,
  ff_hot and ff_cold, where the drive's added power (1.5 to 2.1 mW for 20 % more gate charge) outweighs the
  stack's gain; the 25 % row holds (25.97 % at ff_hot). The duty at ss_cold is 0.06 points under R13's 47 %.
  Left to the drive: its last stage and duty loop for this gate (1.2 times the charge an edge), so the duty keeps
  its margin and the fast corners get their PAE back.
- Not adopted: attempt three. The row ron is the project's guard on the drawing's wiring; the macro's own figures
  went the other way for it: PAE 0.3 to 0.5 points lower at tt, ff_hot and ff_cold (ff_hot 25.97 % against the
  locked 25 %), the drive 1.5 to 2.1 mW heavier (tt 23.37 against 21.88 mW, where its project row asks 18), and the
  switch-gate duty at ss_cold 0.06 points inside its 47 % row, before mismatch. The layout keeps attempt two (1.2 mm
  CS, the added top metal: 2.131 ohm at ss_hot), and the row stays open after three recorded attempts. Left: the
  drive resized for a 1.44 mm gate (its last stage and duty loop) so that the wider CS costs no PAE, then attempt
  three again.
