# pa_outnet: retuned for zero-voltage turn-on, the stack lost more than it saved (open)

- Failed: vd_on_v <= 0.3 V at every corner was not reached. With 8.6 mm CG at VBB 0.45 V and the real driver
  (57 % duty), L0 0.5 nH per side brought the drain at turn-on from 1.75 V to 0.69 V at tt and from 2.23 V to
  1.11 V at ff_hot, but PAE fell from 29.9 to 21.6 % (tt) and 24.9 to 22.9 % (ff_hot); at 45 % duty (driver edges
  kept, 0.8 mm CS) L0 0.6 nH gave 0.31 to 0.42 V at tt at 22.5 to 25.7 % against 30.7 % at 0.725 nH. With 50 ps gate edges
  at 45 %, L0 0.6 nH and R 35 ohm gave 0.37 V at tt and 24.2 % against 35.6 % at 1.15 nH.
- Cause: the stack is a current source near 150 mA at tt (tens of mA per mm of CG, R1), not a switch. A smaller
  L0 rings the drain back sooner, but its current adds to the load current in the switch, which then runs in
  saturation with 0.2 to 0.35 V across it while on (drain minimum 0.14 V -> 0.34 V at tt, L0 0.725 -> 0.45 nH) and carries more current
  at turn-off, where the slow gate edge overlaps it: switch loss rose from 39 to 82 mW (two sides, tt, 0.6 mm CS).
  Turn-on at 1.5 to 2.5 V costs less than that with this device.
- Kept: L0 1.1 nH per side, R 24 ohm, Cs 19.6 pF, Lch 0.2 nH, chosen for PAE on ss_hot, ff_hot and tt with the
  real driver; the drain turns on at 1.49 to 2.46 V (pa, schematic). Zero-voltage turn-on needs more current per
  unit of drain capacitance than 0.45 VDD of body bias gives: VCG above VDD (the plan's next lever) or a switch
  that is not current-limited.
