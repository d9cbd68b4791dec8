# pa_drv: stages 3 to 5 cut for power reach 21.6 mW at tt, not 18 (R38, open)

- Failed: `signoff sim signoff/classe_pa.toml pa --corner tt --samples 0`: pdrv_mw 21.63 (from 23.66) with stages
  3 to 5 at 28/12, 40/17 and 110/70 um (P/N, from 36/15, 75/32 and 160/100 um); target at most 18.
- Tried, each a copy of a signoff pa run folder with pa_drv's widths changed, run in ngspice by hand and read by
  tools/post.py pa (stages 3 / 4 / 5, P/N um):
  - 19/8, 40/17, 110/70: tt 21.42 mW, 14.60 dBm, 31.4 %; ss_cold settled, 12.64 dBm. Passed the pa bench but
    cut the duty loop's range (pa_drv-stage3-duty-range.md).
  - 17/7, 34/15, 100/64: ss_cold not settled (10.74 -> 10.68 dBm): the switch-gate duty repeats 23 to 61 %
    every 5 carrier cycles, and the pattern is already at the buffer's output (46 to 55 %) and grows stage by
    stage; the duty loop's control is steady. 16/7, 30/13, 90/58: the output stops switching at ss_cold.
  - 14/6, 22/10, 80/50: tt 19.93 mW; ss_cold not settled (8.9 -> 9.3 dBm). 10/4, 14/6, 60/38: tt 18.41 mW,
    14.44 dBm, 32.2 %; ss_cold stops (-1.3 -> -18.4 dBm).
  - stage 2 scaled by 0.53 with stage 3 at 19/8 um: ss_cold not settled (8.6 -> 9.0 dBm).
- Cause: the last stage is kept for the switch gate's edge, and its 520 um of gate is stage 5's load: stage 5
  costs about 2.4 mW a side at any size the chain passes with, the last stage 6.3 mW and pa_buf 0.36 mW, so the
  floor is about 18.2 mW with stages 1 to 4 at no power (pa_drv-loss-budget.md). Before that floor, the chain's
  supply margin at ss_cold sets the limit: a stage 5 under 180 um and a stage 4 under 57 um fall into the period-5
  pattern with the supply at 1.0 V. The old chain has no more margin there: at ss_cold and 0.975 V (the same
  scratch copies) the old and the cut chain both fail to settle (-0.02 -> 1.16 and 7.1 -> 7.6 dBm).
- Not fixed. 18 mW at tt needs a lighter last stage (its input and its own drains, about 2 x 2.7 mW with stage 5)
  or a smaller switch gate charge (5.35 mW a side into the 1.2 mm switch), and a chain that keeps its margin at
  ss_cold with stages of fanout 3 and more; neither is in this cut.
