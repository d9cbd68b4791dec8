# pa_cgbias: VCG decap rule checked at one corner only

What failed: 7 cap_cmim units of 75 um x 75 um (59 pF at tt) were sized against Cgd measured at tt (1.23 pF per
4 mm CG device). At ff_cold the cap is 53.2 pF (cap bcs) and Cgd is 1.32 pF per device, so the ratio was 20.1:
the 20 x rule held by 0.6 %, with no margin for the final CG width.

Cause: the rule pairs the smallest decap (cap bcs, ff corners) with the largest Cgd (ff_cold); the tt figure hid both.

Fix: 8 units (60.8 pF at cap bcs, 23 x the two devices' Cgd at ff_cold). RC1 was shortened from 4.7 um to
4.0 um so the power-down fall time constant stays at 25 to 45 ns across the corners.

How Cgd was measured: one sg13_hv_nmos (W 4 mm as 400 fingers, L 0.45 um, bulk and source at VSS, gate held at
vdd) with its drain ramped 0 to 3.5 V in 10 ns; Cgd = charge into the gate over the ramp / 3.5 V. Small-signal Cgd
(.ac) is 4.3 pF at Vd = 0 (triode) and 0.9 to 1.0 pF from 1 to 3.5 V at tt.

Update for the 12 mm core: one 12 mm device drawn as in pa_core (125 x 96 um) has Cgd 3.74 pF at ff_hot and
3.68 pF at ff_cold, so the rule now pairs cap bcs with ff_hot; 21 units (159.7 pF, 21.4 x), see
pa_cgbias-12mm-load.md.
