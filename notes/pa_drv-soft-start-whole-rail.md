# pa_drv: ramping the whole chain rail held the switch on at start-up

- Failed: first soft start (R5) ramped the chain's only rail VDDV (hv header gate slowed by an rppd and a
  Miller cap_cmim). Scratch deck at tt (pa_ana from the operating point, DRV_EN stepped, BUF_EN and BIAS_ON
  falling with it): below VDDV ~0.85 V the inner stages swallowed the 2.4 GHz pulses and the chain settled
  with OUT high, so the switch gate followed VDDV as a DC level. The stack current rose to 230 mA (DC through the
  choke) and fell back to 130 mA once the chain toggled: vdd_int 0.961 to 1.126 V.
- Cause: lv stages need about 0.85 V of rail to pass 2.4 GHz; an amplitude ramp of the whole chain is a ramp
  of its timing, not of the gate swing.
- Fix: two rails. Stages 1 to 5 run from VDDV behind a hard hv header (MPH, on at full drive whenever the chain
  is enabled), so the duty does not move; only the last stage runs from VDDO behind the soft hv header MPO,
  whose gate HG is driven through RS (~1.2 kohm) with CM (~3 pF) from HG to VDDO: a Miller ramp. The switch gate
  swing then follows VDDO, and so does the stack current. Same deck: vdd_int 1.036 to 1.056 V, the supply current
  ramping over ~15 ns each way.
