# burst at WCNT 0: the run ended before READY rose after the re-enable

- Failed: `signoff sim signoff/classe_pa.toml burst --corner tt --samples 0 --at wcnt=0` (38 minutes): "no rising
  crossing of 0.525 after 1.882e-06 s" (READY after the re-enable).
- Cause: the deck's stop for counts under 4 was t_re + 320 ns + 1300 ns; with N_SLOW = 48 READY comes about 1.66 us
  after an enable (48 cycles of the slow wait, the synchroniser, two cycles to READY), later than the stop.
- Fix: t_re + 320 ns + 1450 ns for counts under 4. The default count's run is unchanged.
