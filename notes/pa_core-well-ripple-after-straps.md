# pa_core: the CG p-well still ripples 80 to 180 mV with VBB fed from both edges

- Failed: pa on the extracted core after the VBB straps (layout/draw.tcl: metal2 over every tap strip, a metal5
  strap in each dummy column, a metal5 line above the ring to the port), network L0 0.85 nH, R 24 ohm, open-loop
  driver (56 % duty): vbb_ripple_mv, now read in the well under column 4, 80 mV at ss_hot, 113 mV at tt, 182 mV
  at ff_hot; at the port 40, 46 and 106 mV (row: at most 20 mV).
- Cause: two parts. In the well, each unit's drain-well junction returns its current through the well to the
  nearest tap strip, 172.6 ohm a unit (0.55 um gap and a 3 um row at 3 kohm/sq); the potential behind the tap is
  that current times that resistance, set by the unit's geometry, not by the metal or the number of units. A
  column is one side, so the fundamental does not cancel there. At the port, the drains' in-phase second
  harmonic (about 2 x 2.2 pF) returns through the VBB route to pa_cgbias's decap (12 units, about 100 pF),
  outside this cell.
- Fix: not made. Metal over the taps and both-edge feeds (drawn) move the port and the tap strips, not the well.
  What would: taps on both sides of each CG row (a tap strip between the two gate straps of a pair, about 1.2 um
  more a pair) and narrower CG fingers (ripple about proportional to cg_w x (0.55 + cg_w / 3)); a decap on VBB
  inside the ring, large beside 4.4 pF of drain-well junction (MIM over the CG rows' right halves, where the
  cascode metal5 now runs, about 15 pF); or, the architecture's fallback, each CG bulk on its own source, which
  gives up the forward body bias (R12).
