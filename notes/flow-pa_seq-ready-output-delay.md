# flow: READY on REFCLK's rise had no time against an output delay taken from the fall

- Failed: `make flow` (NUM_CORES=2) on pa_seq with READY's flop on REFCLK's rise: 0 route violations, hold slack
  0.093 ns, setup slack -1.280 ns (slow, 1.08 V 125 C) and -0.658 ns (fast), on the path READY flop to port ready.
- Cause: flow/pa_seq.sdc set every output's delay to half a period after REFCLK's fall; READY, launched on the rise
  half a period before that fall, had 0 ns less the uncertainty.
- Fix: READY's output delay taken from REFCLK's rise (half a period, as the other outputs have from the fall):
  setup slack 14.260 ns, hold 0.102 ns, 0 violations.
