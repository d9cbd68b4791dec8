# pa_seq: READY one cycle after drv_en came before the switch gates switched at ss_cold

- Failed: burst at ss_cold (schematic, EN at the worst phase): READY rose 250.8 ns after EN, and the switch gates
  first crossed VDD/2 at 258.8 ns; the post script found no switching in the 10 cycles after READY.
- Cause: the last driver stage's soft-started rail (R5) takes 30 ns or more at ss_cold before the gates swing
  past VDD/2; one REFCLK cycle (31.25 ns) after drv_en is not enough there.
- Fix: READY two cycles after drv_en (rtl/pa_seq.sv); the burst and pdnburst decks are timed for it. Whether
  ready_ns - wake_ns >= 0 now holds at every corner is judged by the row ready_after_wake in the whole run.
- Later: it held by 1.7 ns at ss_cold; READY is now 2.5 cycles after drv_en (notes/pa_seq-ready-margin-ss-cold.md).
