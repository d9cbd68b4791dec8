# pa_buf + pa_drv: switch-gate duty is ~56 %, not 45 % (open)

- Failed: duty_pct (bufstart) is 56.3 tt, 50.5 ss_cold, 57.8 ss_hot, 55.2 ff_hot, 54.7 ff_cold; R4 wants ~45 %.
- Cause: the carrier edges are 30 ps, so moving G's DC level moves the crossings only inside those edges:
  the ROFF offset has ~+/-3.6 points of authority (ROFF/RFB from 13 to 6.7 moved tt from 57 to 54 %).
  The rest of the chain then decides the duty. Every other knob tried was strongly corner dependent:
  NAND PMOS 8 -> 12 um moved ss_cold from 69 to 48 % (tt 59 -> 55 %); a skewed stage 4 gave 51.5 % tt but
  37.7 % ss_cold; an rppd in series with G (rounds the edges, gives the offset authority) stopped the
  chain at ss_cold; a NOR-first inverting chain gave 53.7 % tt, 44 % ss_cold. The chain kept is the
  one whose duty tracks over corners (P/N 3 everywhere, like pa_buf).
- Proposed fix (not done): sense the switch-gate duty (rppd/cap_cmim average of the driver output) and
  feed it to the buffer's offset node, so the duty is regulated rather than set open loop.
- Update: ROFF removed (pa_drv-ss-cold-duty-balance.md): aiming the chain off its self-biased 50 % point lost pulses
  at ss_cold. bufstart duty_pct now 56.7 tt, 57.0 ss_hot, 56.9 ss_cold, 55.8 ff_hot, 56.2 ff_cold: flat over corners,
  still not 45 %; the duty loop proposed above remains the way to move it.
- Update: the duty is now regulated in pa_drv (the switch gate averaged against a 0.214 VDDO tap, stage 2
  current-starved): bufstart duty_pct 44.2 to 46.0 % over the five corners. The buffer's trip is not the
  actuator (R22).
