# Whole circuit: the switches miss carrier cycles at the slow corners

What failed: in the signoff run the pa bench did not settle at ss_cold (pout about 7 dBm and moving) nor at
ss_hot (12.63 then 12.70 dBm over successive 30-cycle windows, against 0.05 dB), and the burst at ss_cold never
reached a steady output; tt and both fast corners were fine.

Cause (pa run at ss_cold, internal nodes probed): the buffer output toggles every cycle, but in some cycles it
reaches only 0.88 V and the driver's NAND output falls only to 0.12 to 0.2 V, so the next stage misses the pulse.
Missed pulses recur every 9 cycles, and the internal supply rings from 0.93 to 1.06 V at that rate (about
270 MHz, the bond wire against the decap): missed pulses modulate the stack current, which rings the supply,
which moves the chain's thresholds. Scratch runs: with the bond wire removed, or with the buffers and drivers on a
separate ideal supply, the same circuit gives 13.4 to 13.6 dBm at ss_cold. A clean supply for the buffers alone,
RC filters of 1 to 5 ohm with 0.2 to 1 nF on the buffer and driver supply, a larger driver header or rail decap,
a stronger NAND pull-down, and a soft start from the operating point did not help.

Fix: the chain was at its speed limit at ss_cold, with a duty balance point near 50 % that the buffer's offset
resistor, P/N 3 inner stages and the header drops pushed it off (notes/pa_drv-ss-cold-duty-balance.md). The
offset resistor went, the inner driver stages went to P/N 2 and both headers grew. Signoff run after the change:
pa settles at every corner (ss_hot 12.64 dBm, ss_cold 13.15 dBm) and the burst at ss_cold gives 13.25 dBm and
wakes in 231 ns. The balance point stays sharp (notes/pa_drv-ss-cold-duty-balance.md): a duty loop in pa_drv
would make it robust.
