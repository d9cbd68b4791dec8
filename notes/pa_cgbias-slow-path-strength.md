# pa_cgbias: the slow VCG divider was as strong as the fast path (R16)

- Failed: the slow divider's top was 149 ohm (MPS 1600 um + RS1), the fast path's 147 ohm: the charging
  acceleration only halved the time constant and the divider drew 35 uA from the supply while on.
- Cause: the slow path had been sized to meet the window alone when the 12 mm core put 210 pF on VCG.
- Fix: slow top 598 ohm (MPS 800 um + RS1 570 ohm), bottom 119.5 k (ratio still 0.995), 8.7 uA; VCG decap 13
  units for the 7.5 mm core. The fast path now carries the wake-up: VCG within 2 % 45 to 75 ns after BIAS_ON
  (corners, cell with the core as load). The slow path alone reaches 2 % in 274 ns (tt) to 334 ns (ss_cold), so
  with WCNT 0 the drivers start (N_SLOW = 8, 250 ns) with VCG 3 % (tt) to 6 % (ss_cold) low and VBB, whose slow
  divider has a 330 ns time constant, 40 to 46 % low; that start is a record (make wcnt0), not run here. The new
  VBB divider follows the same rule: 3 k slow, 200 ohm fast.
