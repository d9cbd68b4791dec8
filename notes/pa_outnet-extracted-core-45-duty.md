# pa_outnet: retuned to the extracted core at 45 % duty, PAE at ss_hot still under 25 % (open)

- Failed: pa at ss_hot on the extracted core (layout/pa_core_pex.py) with the duty loop (45.9 % duty) and the
  network tuned for the schematic at 56 % (L0 1.1 nH, R 24 ohm): under 22 %; retuned, at most 23.95 % and 11.6
  dBm (rows: PAE at least 25 %, pout at least 12 dBm). Scratch runs of the pa deck (signoff's netlist of that run,
  only pa_outnet's values changed; ngspice, one thread), ss_hot, 45 % duty:
  - L0 0.7 / 0.85 / 1.05 / 1.3 nH at R 28 to 30 ohm: 21.1 / 22.9 / 21.0 / 17.7 %;
  - R 28 / 34 ohm at L0 0.85 nH: 22.9 % (11.50 dBm) / 24.0 % (11.61 dBm); Lch 0.4 nH at R 30: 23.4 %;
  - CS 0.9 mm (cs_ng 180, drawn and extracted in a scratch copy) at L0 0.85, R 30: 22.8 %, 11.18 dBm.
  The same searches at 56 % duty (before the loop) reached 25.8 % (L0 0.85 nH, R 28 ohm, 12.95 dBm).
- Cause: two losses that add. The extracted core has 1.6 pF more on each drain than the schematic (0.56 pF to VCG,
  1.0 pF to the cascode node, inside the CG units: pa_core-drain-vcg-capacitance-in-the-units.md), which a
  smaller L0 absorbs but the current-limited stack still charges; and at 45 % the ss_hot gate spends most of its
  pulse rising (pa_core-duty-and-edges.md), so the switch is fully on for less of the period.
- Kept: L0 0.85 nH a side, R 34 ohm (La, Lb 3.87 nH, Ca, Cb 1.14 pF), Cs 19.6 pF, Lch 0.2 nH; figures at every
  corner in the hand-back. Next: faster switch-gate edges at ss (the driver's last stage), less drain capacitance
  in the CG units, or VCG above VDD.
- Update: L0 0.78 nH, R 33 ohm with MN6 220 um brought ss_hot over both rows (pa_drv-pa_outnet-hot-corner-retune.md).
