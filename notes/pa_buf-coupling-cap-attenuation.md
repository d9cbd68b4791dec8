# pa_buf: coupling cap too small for the sized-up inverter

- Failed: at ss_cold the driver output did not toggle; the carrier at G was 0.35 V peak-to-peak.
- Cause: CC of 216 fF (12x12 um) against ~90 fF of gate-node capacitance lost ~30 % of the carrier.
- Fix: CC 20x20 um (~600 fF), ~7x the node. RFB halved to ~15.6 kohm (ROFF with it) so the self-bias time
  constant stays ~11 ns: settle_ns 13 to 24 ns over the five corners.
