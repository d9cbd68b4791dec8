# pa_drv: front leakage over budget once the header was removed

- Failed: with MPH removed (R14: no header in stages 1 to n-1) bufstart ioff_drv_ua was 0.59 to 0.61 at ff_hot
  (target 0.5 a cell, the drivers' 1 uA share with the carrier on).
- Cause: the parked front holds one device off in each stage with the full supply across it: MN5 (68 um) and MP4
  (75 um) dominate, at 3.3 and 2.7 nA/um at ff 85 C 1.1 V (lv NMOS leaks more at longer L; lv PMOS 1.5 nA/um at
  L 0.15 um, 1.0 at 0.17 um, for 23 % / 36 % less drive at ff).
- Fix: MP4 at L 0.15 um, MN5 56 um (P/N 2.9, the loop takes up the skew), MNE 8 -> 4 um: ioff_drv_ua 0.48 at
  ff_hot; tt trise_ps 85.5 -> 87.8. Margin to the target is small; the front's width is what the 0.9 V case
  (pa_drv-ss-cold-0v9.md) would need more of.
- Update (stage 2 x1.5): bufstart ioff_drv_ua 0.507 at ff_hot, 7 nA over the 0.5 a cell; MP2 27 um is off in
  the parked front (S1 high). Not mended.
