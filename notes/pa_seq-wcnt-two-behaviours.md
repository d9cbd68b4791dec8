# pa_seq: WCNT 1 to 3 waited 48 cycles like 0, so the count had two behaviours

- Failed: rtl/pa_seq.sv started RUN after N_SLOW = 48 REFCLK cycles (1.5 us) for every count under MIN_FAST = 4;
  WCNT sweep at tt (bench wake, doc/wcnt_sweep.csv of 91e8885): counts 0 to 3 woke at 1625 ns, READY 1657 ns, all
  alike.
- Cause: counts under 4 were taken as too short for VCG and the buffers, and sent to the slow wait instead.
- Fix: MIN_FAST = 1: counts 1 to 7 charge for that many cycles and then start the drivers; count 0 (no
  acceleration) waits N_SLOW = 48 cycles, the slow dividers alone (VBB's slow path: 330 ns time constant, 2 % in
  1.3 us). `make wcnt-sweep WCNT_JOBS=2` (tt, pa_core and pa_cgbias extracted, the other cells as schematics):
  count 1 starts the drivers with VCG 9.9 % and VBB 16.2 % under final and wakes at 158.3 ns; count 2 with 0.7 %
  and 2.9 % under; counts 0 and 3 to 7 within 1.3 %. Wake 158.3 / 187.9 / 218.8 / 250.0 ns at counts 1 to 4, 31.25
  ns a count above, 1625 ns at 0; 14.78 dBm at every count. The short count stays in the table with its bias
  shortfall beside it: the 1 dB wake figure alone does not show it.
