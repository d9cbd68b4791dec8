# pa_drv: last stages scaled up for the 1.2 mm switch lost power and efficiency

- Failed: the 700 um sizes scaled by 1.7 for the 1.2 mm switch (MN6/MP6 220/680 um, MN5/MP5 170/340 um,
  MN4/MP4 50/150 um) gave, in the pa bench at tt with the soft-start chain: pout 14.88 dBm, pae 25.4 %,
  pdrv 27.5 mW, against 14.98 dBm, 25.9 %, 21.3 mW with the 700 um sizes.
- Cause: the Class-E stack is current-limited by the CG devices (pa_core), so sharper gate edges buy little
  output, while the driver's C V^2 f grows with its width; the duty also moves with the last stages.
- Fix: the other way: MN6/MP6 100/300 um, MN5/MP5 80/160 um (stages 1 to 4 unchanged): tt 14.93 dBm,
  26.3 %, 19.3 mW, and at ss_cold 11.35 to 11.47 dBm against 10.73 to 10.78 (both still short of 12, and the
  ss_cold pa run does not settle within its 0.05 dB in 100 cycles, as before this change). Edges slower than
  40 ps remain open (pa_drv-edges-over-40ps.md).
- Update: at 45 % duty (duty loop) on the extracted core only the NMOS pays: MN6 100 -> 220 um lifted PAE at
  ss_hot 24.8 -> 25.5 % (L0 0.85 nH, R 34 -> 32 ohm), while stages 5 and 6 x1.5 lost PAE at ff_hot
  (pa_drv-pa_outnet-hot-corner-retune.md).
