# pa_drv + pa_buf: where the drive's power goes (R38)

- Measured: the pa bench's circuit at tt (1.05 V, 27 C; pa_buf and pa_drv as schematics, pa_core and pa_cgbias
  extracted), copied out of the `signoff sim ... pa --corner tt --samples 0` run folder into a scratch deck with a
  0 V ammeter on the source of every MOS of the p side's pa_buf and pa_drv and a 10 mohm sense resistor between
  that pa_drv's OUT and the switch gate GP (a 0 V source there stopped the transient at its first step). Each
  share is VDD times the mean current over the pa bench's window (cycles 130 to 160), one side. The switch gates'
  share is VDD times the charge that flows into GP while it rises. Crowbar is the current that both devices of a
  stage carry at once (the smaller of the two clipped source currents), integrated.
- The pa bench's pdrv_mw is computed at the cells' supply after the bond wire, about 1 % under these figures
  (23.66 against 23.87 mW before, 21.63 against 21.81 mW after, both sides).

| mW, one side, tt | before (stages 3 to 5 at 36/15, 75/32, 160/100 um) | after (28/12, 40/17, 110/70 um) |
|---|---|---|
| pa_buf (its header's current: the inverter's idle and switching current) | 0.356 | 0.356 |
| NAND (stage 1) | 0.239 | 0.241 |
| stage 2 with its starve devices | 0.314 | 0.270 |
| stage 3 | 0.602 | 0.354 |
| stage 4 | 1.343 | 0.886 |
| stage 5 (its load is the last stage's 520 um of gate) | 2.664 | 2.467 |
| last stage (rail VDDO) | 6.375 | 6.292 |
| of which into the switch gate | 5.438 | 5.352 |
| duty loop, bias, tap, enable logic (the rest of pdrv) | 0.041 | 0.040 |
| sum of one side (pdrv over both sides from the same deck) | 11.93 (23.87) | 10.91 (21.81) |

- Crowbar reads 0.0002 to 0.025 mW a stage and 0.015 mW in pa_buf, under 1 % of each stage: the chain's power
  is the charge it switches, each stage's nearly in proportion to the gate width it drives (about 5 uW/um at tt).
  Capacitive current through the sources can hide some overlap: read the crowbar as small, not as exact.
  The buffers' idle current is small: pa_buf's 0.36 mW is mostly its own 96 um of drain and the NAND's input.
- The floor with the last stage kept: stage 5 must switch the last stage's 520 um of gate (about 2.4 mW a side
  at any size of stage 5 the chain passes with), the last stage itself takes 6.3 mW a side and pa_buf 0.36 mW.
  Even with stages 1 to 4 at no power the two sides would draw about 2 x (0.36 + 2.47 + 6.29) = 18.2 mW.
