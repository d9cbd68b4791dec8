# pa_cgbias: hv PMOS switches current-limited at ss_cold

What failed: the first cut (MPS 160 um, MPF 240 um, sg13_hv_pmos L 0.45 um) passed every pa_cgbias budget, but
at ss_cold (1.0 V, -40 C) both switches ran in saturation at the start of charging. The fast window reached 2 % of
target only 90 ns into the 125 ns window (peak charging current 1.2 mA, against 4.4 mA at ff_hot), and the divider
alone took 236 ns to 2 %: with 63 ns of synchroniser and 30 ns of start, WCNT 0 wakes in about 330 ns, far from the
250 ns design target.

Cause: |Vgs| is only VDD = 1.0 V against the hv PMOS threshold at -40 C, so each switch passed less than the
current its series rppd would allow. hv devices were chosen because they leak 9 pA/um at ff_hot, against 2.8 nA/um
for lv, and the off budget is 0.1 uA.

Fix: MPS 320 um and MPF 480 um. The series rppd (RS1, RF1) grew by the lost on-resistance, so the tt resistances
and ratio stay the same. With the final decap, at ss_cold: within 2 % at 76 ns of the window, divider alone 203 ns.
Cost: 2 nA more off current at ff_hot (14 nA in all) and 0.7 pF more gate load on BONB and FCN.

Update for the 12 mm core: with a 149 ohm divider top the start current is about 6 mA at ss_cold, and the hv PMOS
passes about 3 uA/um there, so MPS is now 1600 um and MPF 1200 um (divider alone to 1 % at ss_cold: 185 ns with
1200 um, 170 ns with 1600 um, 165 ns with 2400 um). Off current at ff_hot 56 nA in all. See
pa_cgbias-12mm-load.md.
