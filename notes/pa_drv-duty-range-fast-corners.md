# pa_drv: the duty loop's range at the fast corners is short of 45 +/- 15 %

- Failed: dutyloop duty_min_pct / duty_max_pct 36.9 / 58.3 at ff_hot and 37.4 / 59.6 at ff_cold (rows: at most
  30, at least 60); tt 23.2 / 62.2 and the ss corners (0 / 85.2 ss_hot, 0 / 100 ss_cold) meet them.
- Cause: at ff the edges are fast, so the floors (MPF/MNF 9/5 um) bound how far stage 2's starved edge can be
  slowed. Weaker floors give the range: 6/3.5 um gave 26.8 / 62.0 % at ff_hot. But the same floors let the pa
  bench at ss_cold lose pulses again (6/3.5 um: pout 10.2 -> 10.4 dBm, not settled; 7/4 um: 10.8 -> 11.0 dBm),
  and that case is a corner of the duty rows.
- Not fixed: floors kept at 9/5 um; the rows dutyloop_min and dutyloop_max stay open at ff_hot and ff_cold. A
  floor that is weaker at ff than at ss (a current-limited floor tracking the corner) or a second starved stage
  might give both; neither was tried.
- Update (stages 3 to 5 cut for power, pa_drv-stage3-duty-range.md): duty_min_pct / duty_max_pct 38.7 / 56.4 at
  ff_hot and 39.2 / 57.6 at ff_cold (before 35.8 / 57.1 and 36.2 / 58.4), tt 27.6 / 60.1 (22.4 / 60.9): worse,
  still open at the fast corners.
