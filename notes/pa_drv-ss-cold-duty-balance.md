# pa_drv + pa_buf: carrier pulses lost at ss_cold, supply ringing kept it going

- Failed: pa bench at ss_cold (ss, 1.0 V, -40 C) did not settle: pout 7.2 -> 7.3 dBm (ss_hot 12.6 -> 12.7). A missed
  switch pulse about every 9 cycles; vdd_int rang 0.93 to 1.06 V at the bond-wire resonance (~270 MHz).
- Cause: the chain was at its speed limit at ss_cold. A scratch chain deck (pa_buf + pa_drv + one 1.2 mm switch,
  ideal supply, from the operating point) lost every pulse below 1.0 V (0.95 V: dead). Stage edges of 85 to
  110 ps against a 208 ps half period: a pulse narrower than half a period no longer reaches the rails, so the
  next stage narrows it further; the duty has an unstable balance point near 50 %. ROFF held the buffer output
  ~3 points off it (47 %), P/N 3 in stages 2 to 5 drifted one way, P/N 2 the other, and the hv headers dropped
  40 to 70 mV at ss_cold (VDDV 0.93 to 0.96 V from 1.0 V). A supply dip moved the balance point and lost pulses;
  the lost pulses drove the supply ringing.
- Fix: ROFF removed (buffer output at its self-biased trip, ~50 %); stages 2 to 5 P/N 2, taper ~2.2
  (6/12, 14/28, 32/64, 70/140 um); stage-1..5 header MPH 2000 -> 6000 um, buffer header 600 -> 1800 um
  (their enable drivers scaled). Chain deck: works down to 0.93 V at ss_cold (was 1.0 V). pa bench settles at
  all five corners: ss_cold 13.16 dBm, ss_hot 12.65, tt 14.95 dBm / 26.4 % / pdrv 18.9 mW.
- Tried, did not help: an extra inverter pair in pa_buf (each stage more drifts the duty; 0.95 V only),
  a cap_cmim VP-to-G so G follows the supply (ringing grew), P/N 2.5 to 2.7 (0.95 V only).
- Still open: the balance is sharp (NAND PMOS 10 or 14 um instead of 12 um fails at 0.93 V), so margin is
  ~60 mV below the ss_cold supply. A duty loop inside pa_drv (average of S4 against VDDV/2 setting stage 2's
  trip) would make it robust; not done.
- Update: the duty loop is in (stage 2 current-starved, pa_drv-duty-*.md), MPH removed, pa_buf's footer removed.
  At ss_cold 1.0 V bufstart settles at 46.0 %; at 0.90 V the chain still fails (pa_drv-ss-cold-0v9.md).
