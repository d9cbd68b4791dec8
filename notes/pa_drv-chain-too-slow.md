# pa_drv: taper-4 chain too slow to pass the carrier

- Failed: NOR + 2 inverters with taper 4 into the 700 um switch gave 100 to 200 ps edges inside the
  chain; the switch gate never reached the rails (trise_ps not found) and at ss_cold nothing toggled.
- Cause: lv stages at 1.0 to 1.05 V with fanout 4 make ~100 ps edges, a quarter of the 417 ps period;
  the stacked NOR PMOS was slower still.
- Fix: NAND(IN,EN) + 5 inverters, taper ~2.5, last stage about as large as the switch gate (0.83 pF
  input against 0.82 pF). Cost: pdrv_mw 8.97 at tt (limit 9).
