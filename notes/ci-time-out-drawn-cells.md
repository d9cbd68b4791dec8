# CI: past its 7,200 s once both drawn cells were simulated

- Failed: `.ci/run` on a clean clone of a0c7f34 (main's head then) did not finish within CI's 7,200 s, so it was
  not taken. The run before it, on 56e89e1, had passed an hour with the bursts still running (one stopped at its
  50-minute allowance).
- Cause: the transistor benches of classe_pa simulated pa_cgbias as Magic extracts it, 437 fingers each a PSP
  instance (notes/layout-pa_cgbias-extraction-in-classe_pa.md): pa took 11.5 minutes a run and 15 runs of it are
  judged (five corners, ten mismatch samples), the bursts over 50, pdn over 40. Nine jobs ran on eight cores
  (classe_pa -j 6, pa_core -j 2, pa_cgbias -j 1).
- Fix: pa_cgbias's fingers merged (196 s a pa run instead of 609 s at tt, one of eight jobs), pa at reltol 1e-3 (a
  third less again), and classe_pa on all eight cores beside pa_core's one Magic process. In CI on 60a78ff the runs
  started in the order of the rows that use them (the locked rows first), not of the benches: pdnburst, whose row
  is the project's first, started once the bursts had ended, 31 minutes in. The minutes each bench took in CI are in the README.
