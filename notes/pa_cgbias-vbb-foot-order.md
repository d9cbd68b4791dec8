# pa_cgbias: the VBB fast path left its foot on after its top, VBB fell 2 % after the window

- Failed: first VBB fast path (MPBF 800 um on FCN, foot MNBF 40 um on FCE, NAND pull-ups 8 um): VBB sat within
  0.13 % at the window's end (tt) but fell 2.1 % in the next 2 ns and took 24 ns to come back within 2 %. With
  the NAND mended, at ss_cold the fast ratio itself landed 1.85 % low.
- Cause: FCN carries 2000 um of hv PMOS gate, so it rose in about 3 ns; the tops turn off at FCN ~0.35 V while FCE
  (the inverter of FCN) opened the 364 ohm foot only after FCN passed mid-rail, so for 1.5 ns the foot alone pulled
  VBB's 110 pF (tau 40 ns). The VCG foot (29 k) does the same harmlessly. At ss_cold the switches' on-resistance
  (hv PMOS 44 ohm, 10 % of the 444 ohm top) moved the fast ratio away from the all-rppd slow one.
- Fix: NAND pull-ups 24 um (FCN rises in 0.9 to 2.2 ns on 2800 um of gate), FCE inverter 2 um / 4 um so it trips low;
  MPBF 1600 um and MNBF 80 um, 3 to 5 % of their resistors. Window-end error -0.48 % (ss_cold), +0.15 % (tt),
  +0.65 % (ff_hot); largest excursion after the window -1.4 % at ss_cold (cell with the core as its load).
- Measurement trap met on the way: the well's mean current read 0.4 to 3 mA as a plain mean of ngspice's
  points (uneven time steps crowd at the edges, where the AC well current peaks at +-6 mA); averaged over time it
  is -3 to +3 uA, which is what the divider carries.
