# layout pa_core: Magic's rc extraction does not finish with 1.6 um CG fingers

- Failed: `signoff run -j 1 signoff/pa_core.toml` on the 1.6 um drawing (156 CG units of 30 fingers a side): DRC,
  LVS and fault_layout pass; pex fails, Magic's resistance extraction unfinished after 60 minutes, so ron has no
  value at any corner (SIGNOFF FAIL). The 3.0 um drawing took 14 to 18 minutes.
- Cause: 9,360 CG fingers and 41 CG tap strips where there were 4,992 and 11; Magic's
  resistance extraction grows faster than the finger count.
- Fix: not made. Either a longer time-out for this cell's extraction, or ron taken another way; the stand-in
  (layout/pa_core_pex.py, core_ron's deck by hand, ss_hot) gives 2.158 ohm against 2.093 for the 3.0 um drawing.
- The 3.0 um drawing stays on main meanwhile: its extraction fits, and CI's pa_core configuration with it.
