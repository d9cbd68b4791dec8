# pa_drv: the starved stage's floors trade the duty range at tt against the chain at ss_cold

- Failed: floors MPF/MNF 8/4 um: at ss_cold the loop settled with irregular switch-gate pulses (VF 60 mV over VT
  while the duty at VDD/2 read 39 %; scratch bufstart deck, 130 ns). 10/5 um: dutyloop range at tt only 30.2 to
  57.8 %, short of 45 +/- 15 %.
- Cause: the floors set how far the starved edge can be slowed. Weak floors give range at tt but let the starved
  edge at ss_cold (edges ~110 ps) get too slow for the stages after it; strong floors do the reverse. At ff the
  edges are fast and the range is narrowest.
- Fix (compromise): floors 9/5 um, starve devices 24/12 -> 32/16 um (more current at the strong end), MN2 8 -> 7 um
  (equilibrium mid-range at tt). dutyloop (duty_min / duty_max at VC = 0 V / VDD): tt 28.2 / 60.3 %, ss_hot
  0 / 79.3, ss_cold 0 / 100, ff_hot 39.4 / 57.5, ff_cold 39.8 / 58.5.
- Left open: at ff the range is 39 to 58 %, not +/- 15 %; at the ss corners the chain stops at the ends of VC (0 %
  or 100 %). A stopped chain with the gate low drives VC down, one with the gate high drives it up, so the loop
  leaves either state by its sign (read off the circuit, not simulated from a stopped state). bufstart settles
  at every corner, soft start included.
- Update (stage 2 x1.5, floors back at 9/5 um, CC 12x12 um, tap 0.2156): dutyloop duty_min / duty_max tt 23.2 /
  62.2 %, ss_hot 0 / 85.2, ss_cold 0 / 100, ff_hot 36.9 / 58.3, ff_cold 37.4 / 59.6 (pa_drv-duty-range-fast-corners.md).
