# pa_cgbias: cell sized for 4 mm CG devices on the 12 mm core

What failed: the cell sized for two 4 mm CG devices was run on the final core (two 12 mm sg13_hv_nmos, each 125
copies of w 96 um ng 32). Its 8-unit decap (60.8 pF at cap bcs) is 8.1 x the two devices' Cgd (2 x 3.74 pF at
ff_hot) against the 20 x rule, and even with that small decap the divider alone took 269 ns to 1 % at ss_cold
(232 ns to 2 %), past the 250 ns the sequencer waits; the fall time constant was 49 ns, at the edge of 20 to 50 ns.

Cause: the gate load and Cgd on VCG tripled while the divider top (525 ohm) and the clamp (375 ohm) were sized for
about 80 pF. Scaling the decap to the rule (about 210 pF on VCG in all) with those resistors would slow every edge
about 2.6 x.

Fix (with the ratio raised from 0.98 to 0.995 VDD): CD 21 units (159.7 pF at cap bcs, 21.4 x Cgd); the divider
top lowered to 149 ohm tt (MPS 1600 um hv + RS1 134 ohm) and the bottom set to 199 x that (29.2 k), so the
divider current is still 30 to 42 uA; fast top 147 ohm (MPF 1200 um + RF1), foot 199 x; clamp 150 ohm (RC1 +
MNC 32 um). The series rppd are 16 um wide for the 6 to 16 mA start pulses. Local logic widened (BONB and FCN
edges 1.4 to 2.1 ns at ss_cold on the larger hv gates). Results across tt, ss_cold, ss_hot, ff_hot, ff_cold: VCG
0.9948 to 0.9951 VDD; window-end error -0.13 to +0.01 %; divider alone to 1 % in 107 to 170 ns; fall time
constant 24.8 to 40.4 ns; off current 56 nA at ff_hot.

Cgd of one 12 mm device (125 x 96 um, method of pa_cgbias-decap-corner.md): 3.40 pF tt, 3.15 ss_hot, 3.09
ss_cold, 3.68 ff_cold, 3.74 ff_hot. With the 3 um fingers the worst corner is ff_hot, not ff_cold.
