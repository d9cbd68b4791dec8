# pa_core: the drain-to-VCG capacitance is in the CG units, not under the TopMetal1 columns

- Failed: notes/pa_core-extracted-pae-ss-hot.md put the largest part of the wiring capacitance (0.56 pF from each
  drain to VCG) in the TopMetal1 drain columns over the VCG metal2 lines, and the fix was to move the columns.
- Cause: Magic's capacitance-only extraction of a copy of layout/draw.tcl with the drain columns cut back to start
  above the top CG row: 0.216 pF from DP to VCG on the joined net plus 7.2 fF on each of the 39 units' drains,
  now separate, 0.50 pF against 0.559 pF with the columns. About nine tenths of it is inside each unit: the drain
  stripes' contacts and metal1 beside the gate poly, and the drain's metal2 strap 0.37 um from the gate strap and
  the VCG metal2 line along the whole unit. The 1.02 pF from each drain to its cascode node is the same kind:
  interdigitated drain and source stripes and straps.
- Fix: the columns stay where they are; the output network is tuned again with this capacitance (pa_outnet, L0).
  Narrower straps or a wider gap to the VCG line would take a few tens of fF; not drawn.
