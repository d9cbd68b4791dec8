# pa_core: 6.7 mm CG with body bias short of 13.5 dBm at ss_hot

- Failed: CG 6.72 mm (m = 70) with VBB 0.45 VDD, L0 1.15 nH, R 24 ohm: pa at ss_hot 13.42 dBm, 26.5 % PAE, under
  the 13.5 dBm worst-corner target (tt 16.08 dBm, 33.5 %).
- Cause: at ss_hot VBB is 0.449 V (0.45 of 1.0 V), not the 0.47 V of the scratch search that chose the width,
  and the stack current at ss_hot (10 mA per mm of CG at Vd 0.3 V) sets the power.
- Fix: CG 7.49 mm (m = 78), L0 1.1 nH for the added drain C: ss_hot 13.60 dBm, 26.8 %; ff_hot PAE 27.5 %
  (29.5 % in the scratch deck at 6.7 mm): the width trades ff_hot efficiency for ss_hot power. VCG decap 13 units for the
  larger Cgd (2.41 pF a device at ff).
