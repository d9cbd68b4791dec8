# dutyloop: the first measurement window overlapped the loop's settling

- Failed: with tones from 10 MHz and the Fourier window at 60 to 160 ns, the tt run gave a |T| that was not
  monotonic (0.53 at 20 MHz, 0.63 at 30 MHz) and phases around -80 deg, after CC was raised to 12x12 um; at
  ff_hot |T| was 0.78 already at 10 MHz, so no crossover was found.
- Cause: the loop starts from its operating point with VC at a rail (the chain is static at the operating point)
  and, with the lower crossover, had not settled by 60 ns; the slowest corner crosses over near 7 MHz.
- Fix: a 5 MHz tone, the window at 100 to 300 ns (one period of 5 MHz, 480 of the carrier). |T| then falls
  monotonically at every corner (tt: 2.95 at 5 MHz to 0.20 at 120 MHz, with CC 12x12 um).
