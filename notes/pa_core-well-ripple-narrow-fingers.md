# pa_core: the CG p-well ripples 15 to 36 mV with 1.6 um fingers tapped on both sides

- Failed: `signoff sim signoff/classe_pa.toml pa --corner C --samples 0` on the extracted core (layout/pa_core_pex.py)
  after the CG fingers went from 3.0 to 1.6 um (156 units of 30 fingers a side, 7.49 mm kept) with a tap strip
  between each pair's gate straps (layout/draw.tcl): vbb_ripple_mv (the well under column 4) 20.5 (tt), 15.0
  (ss_hot), 17.5 (ss_cold), 32.7 (ff_hot), 36.4 (ff_cold) mV against the row's 20 mV. The worst column is 3 at tt
  and the ss corners (22.2, 18.9, 20.8 mV), 4 at the ff corners.
- Cause: at the ff corners the tap strips themselves ripple 20 to 22 mV under column 4 and 14 to 15 mV at the edge
  straps (port 10 to 11 mV): the drains' in-phase second harmonic (h2 -20 dBc at ff, -28 at tt), which the new
  strips also pick up from VCG (6.2 pF of wiring to VBB, was 1.6) and the cascode nodes (0.5 pF each, was 0.26).
  The spreading behind the taps is now 55.3 ohm a unit (was 172.6): about 0.16 of the first cut's ripple.
- Tried, not drawn: a decap on VBB at the tap strips, 15 pF to VSS, takes ff_cold from 33.4 to 30.7 mV, 40 pF to
  26.9 mV (L0 0.70 nH, ff_cold); the room over the CG rows is the cascode metal5, which the ron row needs. 1.2 um
  fingers: 19.8 mV at tt, 34.1 at ff_cold, and 23.5 % PAE at ss_hot (notes/pa_core-narrow-fingers-drain-capacitance.md).
- Fix: not made; the row is left after three attempts. Best figures of each (pa, extracted core, well node):
  1. taps below each row only, VBB fed at one edge: 93 to 111 mV at tt (burst; notes/pa_core-well-ripple-behind-taps.md).
  2. metal over the taps, VBB fed from both edges: 102.6 (tt), 77.1 (ss_hot), 77.7 (ss_cold), 130.1 (ff_hot),
     136.0 (ff_cold) mV (notes/pa_core-well-ripple-after-straps.md).
  3. this cut: 20.5, 15.0, 17.5, 32.7, 36.4 mV.
  What is left: A and B fingers interleaved within each row, so the fundamental returns to the neighbouring
  finger, not through the well to a strip; a decap of tens of pF on VBB inside the ring for the second harmonic;
  or each CG bulk on its own source, which gives up the forward body bias (R12).
- Not adopted: layout/draw.tcl keeps the 3.0 um CG fingers. This cut was drawn, checked and simulated on a branch of
  its own; its Magic rc extraction does not finish inside signoff's time-out (notes/layout-pa_core-rc-extraction-time-out.md),
  and it needs pa_outnet retuned (L0 about 0.70 nH, notes/pa_core-narrow-fingers-drain-capacitance.md).
