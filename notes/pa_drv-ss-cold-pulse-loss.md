# pa_drv: chain swallowed the pulse at ss_cold

- Failed: at ss_cold the high pulse shrank stage by stage and died at stage 4 ("toggled 4 times only").
- Cause: P/N 2.4 in the inner stages against P/N 3 in pa_buf: trip points that do not track, crossed by
  ~100 ps edges, cut ~20 ps per stage at ss_cold.
- Fix: P/N 3 in the NAND and stages 2 to 4, as in pa_buf: duty 50.5 % ss_cold, 56.3 % tt.
- Superseded: with the buffer at its 50 % point (no ROFF), P/N 3 in stages 2 to 5 itself drifted the duty at
  ss_cold below 1.0 V; stages 2 to 5 are now P/N 2, the NAND keeps P/N 3 (pa_drv-ss-cold-duty-balance.md).
