# burst at ff_cold on the duty-loop driver: no figures, time-out

- Failed: `signoff sim -j 1 signoff/classe_pa.toml burst --corner ff_cold --samples 0`, started 21:58 UTC with the
  final pa_drv, stopped at the bench's 50 minutes: "ngspice had not finished". Whenever looked at, two to four other
  ngspice jobs ran beside it (other clones' bursts and pa runs) and two of mine.
- Cause: not found. Whether the duty loop slows the burst's transient, or the load alone did, was not separated.
- Not run again: lv_vmax_v, wake_ns, ready_margin_ns and duty_ready_pct_p/n on this driver are not measured.
