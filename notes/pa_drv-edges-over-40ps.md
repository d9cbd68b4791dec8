# pa_drv: switch-gate edges 50/45 ps at tt, not < 40 ps (open)

- Failed: trise_ps/tfall_ps = 50.2/45.3 tt, 69.7/63.3 ss_cold, 67.7/62.4 ss_hot, 40.7/38.3 ff_hot,
  37.4/34.3 ff_cold, with pdrv_mw 8.97 at tt (limit 9).
- Cause: the 700 um switch (0.82 pF with its drain held at 0.3 V) needs a last stage of the same input
  capacitance; its self-loading and the stage before it set the edge. Without the hv header the same
  chain made 41/39 ps at 8.96 mW; the header's ~20 mV drop costs the rest. Reaching 40 ps needs a
  larger stage 5 and last stage, ~10 to 11 mW at tt, which breaks the power limit.
- Not eased: kept within 9 mW; the trade is for the integrator (narrower switch, or more driver power).
- Update (1.2 mm switch, last stage MN6/MP6 100/300 um, bufstart load now 1.2 mm): trise_ps/tfall_ps 84.6/82.5 tt,
  67.4/69.1 ff_hot; pdrv_mw 9.49 tt, 11.16 ff_hot per side. Wider last stages were faster but lost pout and PAE in
  the pa bench (pa_drv-last-stage-scaling.md); still open, for the integrator.
- Update (duty loop, no header, 1.2 mm): bufstart trise_ps/tfall_ps 87.3/70.1 tt, 110.6/92.6 ss_cold,
  70.4/61.3 ff_hot; pdrv_mw 9.55 tt, 11.2 ff_hot per cell. Still open.
- Update (stage 2 x1.5): bufstart trise_ps/tfall_ps 87.4/70.0 tt, 110.5/92.7 ss_cold, 70.4/61.3 ff_hot; pdrv_mw
  9.65 tt, 11.31 ff_hot per cell. Still open.
- Update (stages 3 to 5 cut for power to 28/12, 40/17, 110/70 um, R38): bufstart trise_ps/tfall_ps 91.0/49.1 tt,
  117.2/66.2 ss_cold, 117.5/68.6 ss_hot, 73.2/41.3 ff_hot, 68.0/36.8 ff_cold (before 87.1/42.6, 115.4/56.5,
  115.1/58.5, 69.5/36.3, 64.8/32.3); pdrv_mw 9.71 tt per cell (10.72 before). Slower by 2 to 10 ps; still open.
