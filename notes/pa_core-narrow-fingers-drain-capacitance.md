# pa_core: narrower CG fingers add drain capacitance and cost PAE on the present network

- Failed: pa on the extracted core (`signoff sim ... pa --corner C --samples 0`), L0 0.78 nH as tuned for 3.0 um
  fingers. 1.2 um fingers (156 units of 40): 23.5 % and 12.07 dBm at ss_hot (row: 25 %), 27.0 % at tt (was 30.7).
  1.6 um fingers (156 units of 30, the drawn cut): 25.6 % at ss_hot (was 25.8), 24.1 % and 14.97 dBm at ff_hot
  (was 26.1 %, 15.13 dBm), 29.0 % at tt, 27.3 % at ff_cold (was 29.5).
- Cause: Magic's wiring capacitance on each drain, 1.76 pF with 3.0 um fingers, 2.43 pF with 1.6 um (to VCG 564 ->
  894 fF, to the cascode node 1022 -> 1238, to VBB 90 -> 202) and 2.85 pF with 1.2 um: twice the rows, and
  each row's drain strap runs beside its gate line and its source strap. The junctions barely move (drain area the
  same, perimeter 8,436 -> 9,266 um). With the old wiring capacitance put back in the 1.6 um netlist, ff_hot gives
  26.4 %.
- Fix, on the 1.6 um cut (not made in pa_outnet): L0 about 0.70 nH takes the 1.6 um core to 31.0 % / 14.67 dBm (tt), 26.3 %
  / 12.55 dBm (ss_hot), 30.3 % / 12.96 dBm (ss_cold), 26.3 % / 15.16 dBm (ff_hot), 29.7 % / 15.60 dBm (ff_cold),
  above the 3.0 um core's figures at every corner (the pa deck run by hand with L0 changed in its cells.spice).
- Not drawn: the CG straps 0.30 um tall with the drain strap 0.35 um in from its row's gate-strap edge take Magic's
  drain wiring capacitance from 2.43 to 2.06 pF (to the cascode node 1238 -> 1062 fF, to VCG 894 -> 706); that
  trial drawing still breaks V3.b and V4.b where the drain pads' stacks overlap, and was not simulated.
- Not adopted: layout/draw.tcl keeps the 3.0 um CG fingers. This cut was drawn, checked and simulated on a branch of
  its own; its Magic rc extraction does not finish inside signoff's time-out (notes/layout-pa_core-rc-extraction-time-out.md),
  and it needs pa_outnet retuned (L0 about 0.70 nH, notes/pa_core-narrow-fingers-drain-capacitance.md).
