# burst: 35 to 42 minutes a corner in CI, beyond CI's 30

- Failed: the clean-clone CI run of 58dbd8c spent 33.9 to 42.1 minutes on each burst corner (516,314 time points
  at tt for 1.0 us, 1.9 ps a point on average): the 5 ps step limit was not what held the step down, the 30 ps
  carrier and gate edges and the transistor-level sequencer's cells were.
- Fix: reltol 1e-4 -> 1e-3 in the deck (as pdn and pdnburst). Same clone, one thread, at most four other ngspice
  jobs on the machine: tt 14.3 min, ff_cold 17.5 min. Figures, 1e-3 against 1e-4 (the CI run):
  tt wake 248.75 / 248.75 ns, pout 16.394 / 16.390 dBm, lv 1.2423 / 1.2422 V, ready_margin 33.25 / 33.25 ns;
  ff_cold wake 241.25 / 241.25 ns, pout 17.578 / 17.576 dBm, lv 1.2927 / 1.2928 V, hv gd 1.6618 / 1.6614 V,
  hv ds 2.1845 / 2.1844 V, duty at READY 56.49 / 56.47 %.
