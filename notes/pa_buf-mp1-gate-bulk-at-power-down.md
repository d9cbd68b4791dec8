# pa_buf: MP1 gate-bulk over 1.3 V just after EN fell

- Failed: whole-circuit burst at tt: xbufn.xmp1 gate-bulk 1.3045 V at 622.95 ns, ~3 ns after EN fell; at
  ff_hot the burst's lv_vmax_v was 1.337 V (there set by pa_cgbias's xmnn1).
- Cause: MNCL clamped G to VSS at once while the carrier still coupled through CC: G dipped to about -0.15 V
  while MP1's bulk (VDD) overshot with the supply when the drivers stopped in one step.
- Fix: MP1's bulk on its switched source VP; the G clamp MNCL removed (it existed only for this stress). In
  power-down VP falls to about 0.2 to 0.3 V, so G (0 V +/- 0.2 V of carrier through RFB to the clamped OUT) is
  within about 0.3 V of the well; while on, the bulk equals the source, as before within the header drop.
  The supply step itself is removed by the soft stop in pa_drv (pa_drv-soft-start-whole-rail.md), for which
  the buffer now stays on ~40 ns after EN falls (RD, CD delay), then opens its header and clamps OUT.
