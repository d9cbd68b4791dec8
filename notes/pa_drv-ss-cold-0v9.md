# pa_buf + pa_drv: the chain still does not pass the carrier at ss_cold, 0.90 V (R14, open)

- Failed: `signoff sim signoff/classe_pa.toml bufstart --corner ss_cold --samples 0 --at vdd=0.9`: "the driver
  output toggled 3 times only" (the first cut: once). At 1.0 V the same bench settles at 45.9 %.
- Done for it: MPH removed (stages 1 to 5 on VDD), pa_buf's footer removed, a NAND of P/N 3 (18 / 12+12 um) on
  VDD, stages 3 to 5 at fanout ~2, and the duty loop to hold the balance point. Scratch decks (pa_buf, the chain,
  one 1.2 mm switch) show why it is not enough:
  - at 0.9 V, -40 C an lv inverter chain of fanout 2.0 to 2.2 has a pulse-width gain above 1 (1.3 to 1.6 a
    stage with an ideal 80 ps input; balanced only at one P/N ratio); fanout 1.6 passes at every P/N from 1.75
    to 2.5. Stages of fanout 2.2 and more stop the chain whatever stage 2 does.
  - the buffer's output is a ~200 ps triangle there, so the NAND's trip and load set S1's pulse; a starved
    stage 2 is weaker still than a plain one.
  - with the loop closed at 0.9 V the chain passes in bursts: VC hunts (0.1 to 0.3 V, ~50 ns period) through a
    window in which all stages toggle, and the gate stops high or low in between (a limit cycle, not a settle).
    An 8-inversion chain of fanout ~1.65 behaved the same at 0.9 V with the starved stage 2 (18/8 um in series with
    24/12 um); its S2 did not reach the rails.
- Not fixed. What it would take, estimated from the decks: fanout <= 1.7 from S1 to the last stage (8 inversions),
  a stage 2 about twice as strong, about 3 mW more per cell at tt and about 0.4 uA more leakage per cell at
  ff_hot (parked front width), against the 14 mW and 1 uA budgets that the chain already misses or just meets.
  A trade for the integrator, with the review (R14's 50 to 75 mV margin is at 1.0 V; the corners are met).
- Attempt 2 (same bench, `--at vdd=0.9`): a stronger stage 2. Stage 2 x1.5 (MP2/MN2 27/10.5 um, MPS/MNS
  48/24 um, floors 13.5/7.5 um), the change that mended the pa bench at ss_cold at 1.0 V
  (pa_drv-ss-cold-pulse-loss-with-loop.md): "toggled 3 times only". Stage 2 x2 (36/14, 64/32 um, floors 18/10 um)
  with stage 3 at 50/21 um (fanout 1.5 into stage 4): "toggled 3 times only"; its power was not measured. The
  fanout from stage 4 on (2.0 into stage 5, 1.9 into the last stage, by gate width) was not changed; the
  8-inversion chain of fanout 1.7, estimated above at about 3 mW a cell, was not built. Still open.
- The final cell (stage 2 x1.5, floors 9/5 um): the row chain_ss_cold_0v9 gives no value, "toggled 4 times only".
  The same deck at 0.90 V at the other corners (run once): ss_hot stops too ("toggled 30 times only"); tt, ff_hot
  and ff_cold settle at 46.0, 44.9 and 45.7 %.
- Attempt 3 (same bench, `--at vdd=0.9`): stages 3 to 5 cut for the drive's power (R38) to 28/12, 40/17 and
  110/70 um (fanout about 1.4, 3.2 and 2.9 by gate width; stage 2 and the last stage unchanged): "toggled 3
  times only" (the first cut of the retaper, stage 3 at 19/8 um: 4). Not met. The retaper goes the other way
  from what the chain needs here (fanout <= 1.7), and the pa bench at ss_cold, 1.0 V, sets its limit: a stage 5 of
  148 or 164 um fell into a period-5 duty cycle (switch-gate duty 23 to 61 % cycle by cycle, pout 10.7 dBm) that
  starts at the buffer's output with the supply (pa_drv-power-18mw.md). Three attempts recorded; left open.
  Best figure: none; the chain stops after 3 to 4 edges in all three. The same deck at 0.90 V at the other
  corners with the cut: ss_hot stops ("toggled 35 times only"); tt, ff_hot and ff_cold settle at 46.6, 45.4
  and 46.0 %.
