# pa_drv: stage 3 cut to 19/8 um narrowed the duty loop's range

- Failed: with stages 3 to 5 at 19/8, 40/17 and 110/70 um, `signoff sim signoff/classe_pa.toml dutyloop
  --samples 0` gave duty_min_pct / duty_max_pct 31.1 / 58.1 at tt and 39.8 / 54.8 at ff_hot (before: 22.4 / 60.9
  and 35.8 / 57.1): tt missed both rows.
- Cause: stage 3 is stage 2's load. The starve devices and the floors set stage 2's slowest and fastest edges
  by the current they give into that load; half the load halves the delay they can add, so the range shrinks.
- Tried (scratch copies of the dutyloop run folder and of the pa run folder at ss_cold): stage 3 back at 36/15 um:
  range 20.4 / 60.8 at tt, but pa at ss_cold did not settle (12.59 -> 12.65 dBm, 0.05 dB allowed); stage 2 scaled
  with its load (x0.53, floors 4.8/2.7 um): 0 / 63.8 at tt, pa at ss_cold not settled (8.6 -> 9.0 dBm).
- Fix: stage 3 at 28/12 um: dutyloop tt 27.6 / 60.1 %, ff_hot 38.7 / 56.4 % (scratch), pa at ss_cold settled at
  12.66 dBm; 0.2 mW more at tt (21.63 against 21.42 mW). The range stays under the old one (tt 5 points at the
  duty-down end, ff_hot 3 points).
