# pdn: settled windows made the run longer than its time-out

- Failed: pdn with each window 300 ns after the carrier or EN moved, and a burst before the carrier-on windows
  (1.43 us): not finished after 30 minutes at ff_hot; so was a second cut (1.1 us). 60 ns with the carrier on took
  5 minutes: 9,000 time points, the transistor-level sequencer's 57 cells in the matrix.
- Cause: with the carrier on, the 30 ps edges hold the step near 7 ps; vntol (1e-5, 1e-4) changed nothing.
- Fix: reltol 1e-3 and KLU in the pdn decks (the 60 ns check moved the average current 0.3 %, 1.6455 against
  1.6498 uA, and took 2 instead of 5 minutes); the start from a burst's end moved to its own bench, pdnburst, run
  beside pdn; REFCLK held low with the carrier on was dropped (held high and running remain). At ff_hot on a loaded
  machine: pdn 24 min (1.22 uA), pdnburst 29 min (1.40 uA), each with 45 minutes allowed.
