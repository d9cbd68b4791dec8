# pa_drv: duty loop rang and oscillated at ss_hot with a weak second stage

- Failed: first two-stage OTA (second stage 8 uA, RZ ~13 kohm, CC 10x10 um): at ss_hot the loop oscillated with
  a ~25 ns period (VC 0.15 to 0.43 V, duty 24 to 67 %) for the whole 160 ns scratch bufstart run; with the second
  stage at ~16 uA it settled, ringing for about three periods.
- Cause: the chain's gain from VC to duty is ~2.7 times higher at the ss corners than at tt (slower edges give the
  starve devices more leverage); with the zero at ~1 ns (RZ minus 1/gm of the second stage) well above the
  filter pole (~2 to 3 ns, the OTA's gate counted) the ss crossover sat where the filter, the mirror pole and the
  carrier's sampling delay had taken most of the phase.
- Fix: second stage ~16 uA (MP2S as MPT), RZ ~28 kohm, first-stage mirror 2/0.5 um, CC 12x12 um: dutyloop pm_deg
  94 at tt (16 MHz), 75 at ss_cold (57 MHz). The mirror then went to 4/1 um and the pair to 12/1.5 um for matching
  (pa_drv-duty-ota-offset.md), which cost phase: 60.2 deg at ss_cold (48 MHz); CC 14x14 um restored it. Final
  dutyloop pm_deg / fc_mhz: tt 90.7 / 11.4, ss_hot 87.5 / 15.6, ss_cold 70.7 / 44.1, ff_hot 78.7 / 8.6,
  ff_cold 88.1 / 11.3.
