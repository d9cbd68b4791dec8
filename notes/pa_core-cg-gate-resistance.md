# pa_core: one wide CG instance lagged its own gate

What failed: the first cut drew each CG device as one sg13_hv_nmos instance (w 2 to 6 mm, ng 400 to 1200, m 1).
The drains never fell below 0.7 V and the pa bench gave about -1.5 dBm at tt. A stack of the same devices (lv CS
pulsed, hv drain held at 1 V) reached only 45 mA in transient against 75 mA in DC, its current ramping over
~400 ps after each gate edge.

Cause: the kit's sg13_hv_nmos card (sg13g2_moshv_parm.lib, rfmode 0) sets rgo = 35 ohm. In PSP 103
(PSP103_module.include) RG = RSHG(...)/(NGCON L) + NF RGO and the conductance is scaled by NF x m, so each instance
carries RGO = 35 ohm in its gate whatever its finger count. With 10 to 25 pF of CG gate capacitance that is a
0.4 to 0.9 ns time constant: the internal gate follows the cascode node down at turn-on and the device stays off.
The lv card sets rgo to zero outside rfmode, so only the hv devices are affected.

Fix: each CG device is drawn as m copies of about 100 um (final: m = 125 of w 96 um, ng 32), so the per-instance
35 ohm becomes 0.28 ohm for the device. With 4 mm as 40 copies of 100 um the same transient reached 65 mA. The copies share one
mismatch draw, which is right for one device; the two sides stay separate instances.
