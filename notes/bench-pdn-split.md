# pdn and pdnburst: the longest run of CI started last

- Failed: in CI (clean clone of 478207e, 60 minutes) pdnburst, the power-down after a burst (the project's row
  idd_after_burst), took 30.8 minutes and started only after the locked rows' runs, 31 minutes in; pdn (the
  locked row idd_off, five windows from the operating point) took 27.6.
- Cause: signoff starts the runs in the order of the rows that use them, the locked rows first. At ff_hot every
  time point costs about 8 ms, seven times a pa point: the sequencer's 57 cells are about 1,000 PSP devices. The
  carrier's 30 ps edges set the step whenever it runs (4,670 points for 60 ns).
- Fix: three benches that run side by side. `pdn` (the locked row idd_off) is now the start from a burst's end
  (the deck that was pdnburst: the worst power-down state, 2.14 against 2.10 uA, and what the architecture's
  pdn bench names in its second revision); `pdnoff` (carrier off: REFCLK running, held high, held low) and
  `pdncar` (carrier on: REFCLK running, held high), each from the operating point with 300 ns of settling
  before its first window as before, are the project's rows idd_off_quiet and idd_off_carrier, at the same
  5 uA and ff_hot. No window was dropped: pdn's five windows are pdnoff's three and pdncar's two.
- Also: method=trap in the three decks. pdnburst at ff_hot (`signoff sim ... pdnburst --corner ff_hot`, then
  the same run folder by hand with trap): 27.3 against 22.7 minutes on the same loaded machine, 188,671 transient
  iterations with trap, idd 2.1402 against 2.1397 uA. From the operating point, carrier on, 60 ns at ff_hot:
  12,256 against 14,841 iterations, the 20 ns averages within 0.1 %. trtol 20 with gear gave about the same
  count (12,203); a clipped-sine carrier cut the points but not the iterations (15,745).
- Not fixed: pdn from a burst still needs the burst (about 290 ns with the cells on transistors) and 300 ns of
  settling with the carrier on: the current still falls from 2.27 to 2.14 uA over its last 50 ns.
- In CI (clean clone of 382b351): pdn 24.1 minutes, started at once; pdnoff 1.7 and pdncar 11.4 beside it. pdn is
  now CI's longest run, and the faults follow it (about 7 minutes): CI took 34 minutes.
