# dutyloop: the first measurement window overlapped the loop's settling

- Failed: with tones from 10 MHz and the Fourier window at 60 to 160 ns, the tt run gave a |T| that was not
  monotonic (0.53 at 20 MHz, 0.63 at 30 MHz) and phases around -80 deg, after CC was raised to 12x12 um; at
  ff_hot |T| was 0.78 already at 10 MHz, so no crossover was found.
- Cause: the loop starts from its operating point with VC at a rail (the chain is static at the operating point)
  and, with the lower crossover, had not settled by 60 ns; the slowest corner crosses over near 7 MHz.
- Fix: a 5 MHz tone, the window at 100 to 300 ns (one period of 5 MHz, 480 of the carrier). |T| then falls
  monotonically at every corner (tt: 2.95 at 5 MHz to 0.20 at 120 MHz, with CC 12x12 um).
- Failed again after stage 2 grew: ff_hot pm_deg 25.2 from |T| 13.5 at -212 deg at 5 MHz, then 0.48 at -138 deg
  at 10 MHz; the slower loop had still not settled from its railed operating point at 100 ns.
- Fix: the deck starts from the loop's released state (R21), an `.ic` of VF at its tap and VC at VDD/3, as the pa
  bench. ff_hot then: pm_deg 85.9 at 5.6 MHz.
