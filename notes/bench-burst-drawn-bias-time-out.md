# burst: over 50 minutes a corner once pa_cgbias is simulated as drawn

- Failed: CI's run of 56e89e1 (clean clone, classe_pa with -j 6 beside pa_core's configuration): the burst at tt
  was stopped at its 50-minute allowance (no raw file written); the other four corners had run 35 to 41 minutes at
  01:15 UTC. The same bench at reltol 1e-3 took 14 to 18 minutes with every cell a schematic (notes/bench-burst-
  run-time.md), and 37.6 minutes at reltol 1e-4 with the extracted core and the schematic bias cell.
- Cause: not measured apart. The new parts of the netlist are pa_cgbias from Magic's rc extraction (its decap array
  and rppd bars split into resistor networks) and the pa_core netlist's added wiring resistors.
- Fix, for now: burst 120 minutes allowed, pdn and pdnburst 90 (a time-out fails a row, a longer allowance changes
  no figure). Left: time one burst corner with pa_cgbias as "c" and as "rc" and keep the lighter one that still
  shows the VBB path's resistance; CI is far over its 30-minute aim until then.
