# pa_core: the CG p-well ripples behind its taps

- Failed: with the p-well's spreading resistance added (layout/pa_core_pex.py), the well under each column's CG
  units ripples 93 to 111 mV peak-to-peak at tt, mean 0.464 V (burst at tt, the 30 carrier cycles before EN
  falls, nodes xdut.xcore.VBB__w1..8), against R23's 20 mV. The pa bench's vbb_ripple_mv reads the port VBB:
  2.3 mV at tt and 2.25 mV at ss_hot on the extracted core (4.9 and 5.0 mV on the schematic).
- Cause: the drains' in-phase second harmonic through the drain-well junctions returns to the VBB port through
  8.6 to 9.1 ohm of well a column (3 kohm/sq, 0.55 um to the tap strip and a 3 um row; 172.6 ohm a unit, 19 or
  20 units a column) and the tap strips' metal1 (0.26 um, 11 strips: 1.1 ohm a column step, 2.8 ohm from the
  port to the first column). The decap in pa_cgbias holds the port, not the well.
- Fix: not made. Metal over the tap strips and taps beside each row (layout/draw.tcl), a decap on VBB inside the
  ring; the ripple row read on the well's nodes, not the port (bench/pa.sp prints it from xdut.vbb).
