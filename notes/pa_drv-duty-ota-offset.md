# pa_drv: one-stage OTA in the duty loop had a corner-dependent offset

- Failed: with a one-stage OTA (PMOS pair, NMOS mirror, VC taken off the mirror's output side) the loop settled
  with VF 9 mV below VT at ss_cold and several mV above it at ff: bufstart duty_pct 43.7 % at ss_cold, 46.7 % at
  ff_hot, a 2 % of duty swing from the loop alone.
- Cause: VC sits where the starve devices need it (0.24 V at ss_cold, 0.45 V at tt, up to 0.48 V at ff_hot)
  while the mirror's diode sits at 0.39 / 0.33 / 0.28 V: the output branch's drain voltage differs from the
  diode's by up to 0.2 V, in opposite senses at the two ends. A DC sweep of the OTA alone gave -11 to +11 mV over
  VC 0.2 to 0.45 V. A mirror of L 4 um halved that and put its pole (~50 MHz) into the loop: ringing at ss_hot.
- Fix: two stages. The first stage's output X equals DA at balance whatever VC is; a common-source NMOS of the
  mirror's current density (MN2S) and a PMOS load (MP2S) make VC; CC with RZ from VC to X is the integrator and
  the zero. The OTA alone: offset below 1 mV over VC 0.2 to 0.6 V at ss_cold, tt and ff_hot. bufstart duty_pct
  then 43.8 to 45.6 % over the five corners.
- Then, random offset: with a 8/1 um pair and a 2/0.5 um mirror, one of the 10 tt mismatch samples (seed 9)
  settled at 47.9 % with VF 16.5 mV above VT. Pair 12/1.5 um, mirror 4/1 um: that sample 46.5 %.
