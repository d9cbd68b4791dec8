# pa_seq: READY two falls after drv_en came 1.7 ns after the output at ss_cold

- Failed: burst at ss_cold (pa_core and pa_cgbias extracted, the other cells as schematics, EN at the worst phase,
  WCNT 4): READY 282.1 ns after EN, the output within 1 dB at 280.4 ns; ready_margin_ns 1.7, under the 10 ns that a
  crossing or a mismatch sample needs.
- Cause: the output is within 1 dB 62 ns after drv_en at ss_cold (the last stage's soft-started rail, then the
  duty loop); two REFCLK falls are 62.5 ns.
- Fix: READY on REFCLK's rise after RUN's second fall, 2.5 cycles (78.1 ns) after drv_en (rtl/pa_seq.sv), from a
  flop of its own on the gated clock's fall. Burst at ss_cold (`signoff sim signoff/classe_pa.toml burst --corner
  ss_cold --samples 0`, same netlists): READY 297.71 ns, wake 280.42 ns, ready_margin_ns 17.30; READY 293.96 ns
  after the re-enable, inside the deck's 320 ns. A whole cycle (33 ns of margin) was not taken: in pdnburst READY
  would rise at 302.4 ns, after that deck's EN falls (300.5 ns), and 10 ns before the burst deck's end. The half cycle is
  REFCLK's high time: the margin stays over 10 ns for a REFCLK duty of 27 % or more.
