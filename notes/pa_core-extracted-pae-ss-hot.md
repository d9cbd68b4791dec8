# pa_core: PAE under its row at ss_hot once the core is extracted

- Failed: pa on the extracted core (layout/pa_core_pex.py's netlist): ss_hot 12.35 dBm, PAE 22.17 % (row: at
  least 25); tt 15.16 dBm, 27.08 %. On the schematic: ss_hot 13.61 dBm, 26.83 %; tt 16.1 dBm, 32.58 %.
- Cause, from pa at ss_hot on copies of the netlist with resistors set to 1 mohm:
  - all of them: 13.03 dBm, 24.38 %. The wiring's capacitance costs 0.6 dB and 2.5 points (the layout's
    junction areas are within 2 % of the schematic's). Its largest parts (not run apart): 0.56 pF from each
    drain's TopMetal1 columns to the VCG lines under them, on the drain capacitance that the output network was
    tuned for, and 0.30 pF from each cascode node to VCG.
  - the gate wiring (TopMetal1 buses, metal5 columns, one cut of via1 to via4 on each CS gate strap): 12.48 dBm,
    22.41 %, so 0.13 dB and 0.24 points.
  - VCG's wiring (one 1.5 um metal2 line from the port down the left edge, 1 um lines across): 12.51 dBm,
    22.85 %, so 0.16 dB and 0.68 points.
  - the rest by difference, about 0.4 dB and 1.3 points, in the drain, cascode and VSS wiring and the p-well.
  Magic's own resistance extraction puts about 1.5 times this netlist's wiring resistance in the stack
  (notes/layout-pa_core-pex-resistance-short.md), so these figures are if anything light.
- Fix, in part: layout/draw.tcl draws the CS gate straps with metal2 and via arrays (36 -> 7.2 ohm a strap), feeds
  VCG and VBB from both edges (straps in the dummy columns, lines above the ring), and puts metal5 over the VSS and
  cascode columns; at 56 % duty with the old network, ss_hot went from 21.90 to 22.21 % (pa, extracted). The 0.56
  pF to VCG is inside the CG units, not under the drain columns (pa_core-drain-vcg-capacitance-in-the-units.md),
  so the columns were not moved. pa_outnet retuned (L0 0.85 nH, R 34 ohm): pa_outnet-extracted-core-45-duty.md.
