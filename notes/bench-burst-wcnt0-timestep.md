# burst at WCNT 0 on the drawn bias cell: "Timestep too small" at 1.38 us

- Failed: `make wcnt0` (signoff/records/wcnt.toml, tt, pa_core from make pex and pa_cgbias from Magic's rc
  extraction, burst at reltol 1e-3): after 105 minutes, "doAnalyses: TRAN: Timestep too small; time = 1.38e-06,
  timestep = 6.25e-24: trouble with node n.xdut.xbias.x458.nr1#flow(b_re1)", an internal node of one of the
  drawn cell's rppd resistors (the kit's r3_cmc model), during the 1.5 us slow wait, before drv_en.
- Cause: not found. The same cell as a schematic ran the WCNT 4 burst to its end on the extracted core; which rppd
  instance x458 is in the extraction, and whether reltol 1e-4 or a shorter step limit in that window passes, were
  not run.
- Fix: none yet; the WCNT 0 record stays open (signoff/pending, mode_records).
