# pa_drv: at ss_cold the closed loop held the chain in a pulse-losing state

- Failed: pa at ss_cold did not settle (pout 9.67 -> 8.74 dBm) while tt, ss_hot and both ff corners did. The
  switch gates missed a pulse every 5 carrier cycles; vdd_int rang 0.94 to 1.06 V with the same period.
- Cause (pa run at ss_cold, inner nodes saved): the buffer's output duty swung 41 to 57 % cycle by cycle with the
  supply; a 41 % cycle narrowed stage by stage (S2 38.5, S4 36.3, S5 low 29.7 %) and died at the switch gate. The
  loop averages OUT with the missing pulses in it, so it settled with VC at 0.12 to 0.21 V, near the end where
  the chain stops at ss, and the missing pulses kept the supply ringing: a limit cycle the loop sustains.
- Tried (scratch netlists, pa ss_cold): MN2 6 um to move the equilibrium: 9.34 -> 8.27 dBm, no better; pa_buf
  header 3600 um: 9.99 -> 9.89 dBm, no better; stage 2 x1.5 (MP2/MN2 27/10.5, MPS/MNS 48/24, floors 13.5/7.5 um):
  no missed pulse, VC 0.25 to 0.29 V, but a slow tail (12.62 -> 12.70 dBm, VF - VT 14 mV decaying with ~9 ns,
  about RZ x CC) after the start. Stage 2 x1.5 with RZ 40 um, or with CC 12x12 um: settled, 12.74 dBm.
- Fix: stage 2 x1.5 and CC 12x12 um. The x1.5 floors (13.5/7.5 um) cut the dutyloop range to 36.7 to 58.0 % at
  tt, so the floors went back to 9/5 um: pa at ss_cold settled (12.81 dBm, duty 45.8 / 45.9 %, with the tap of
  0.2156). Weaker floors for the fast corners' range (6/3.5 and 7/4 um) lost pulses at ss_cold again (pa 10.2 ->
  10.4 and 10.8 -> 11.0 dBm).
