# pa_core / pa_outnet: output power short of target, and of 12 dBm at ss_hot

What failed: CG 12 mm in 3 um fingers, CS 0.8 mm, R 32 ohm, schematic, ideal 45 % gate drive, VCG 0.97 VDD:
tt 14.35 dBm at 77 mW drain power (target 15.5 dBm), ss_cold 12.2 dBm and ss_hot 11.5 dBm (target 14; ss_hot
below the specification's 12 dBm binding row before any extraction loss). With the final CS 1.2 mm
(pa_core-cs-degeneration.md): tt 14.84 dBm at 86 mW, ss_cold 13.4, ss_hot 12.7 dBm: still short of the targets.

Cause: R1. At Vgs = VCG ~ VDD the hv device is a current source, not a switch. A 12 mm stack saturates at
110 mA at tt and 60 mA at ss_cold (DC sweep, VCG 0.97 VDD, 5 um fingers), while its off-state drain capacitance is
~0.4 pF/mm (AC, gate on VCG). The drain can slew at most I_sat / C, about 22 V/ns at tt and 12 V/ns at ss_cold,
against ~50 V/ns for a 3.5 VDD Class-E swing at 2.4 GHz. The drains peak at only 1.7 to 2.1 V and are
hard-switched from ~1.4 V; both the current and the capacitance scale with width, so width does not fix it.

What was run: random searches over CG width 3 to 30 mm, L0 0.4 to 6 nH, R 5 to 80 ohm, Cs 3 to 40 pF, Lch 0.2 to
5 nH, scored on tt, ss_cold and ss_hot (several hundred 30-cycle pa bench runs). Width beyond 13 mm lost power.
CG finger width mattered in the kit model: ss_cold pout 11.2 / 11.5 / 11.75 / 12.2 / 12.1 / 11.8 / 11.05 dBm at
5 / 4 / 3.5 / 3.0 / 2.5 / 2.0 / 1.0 um fingers (tt within 0.2 dB); 3.0 um is used.

Fix (in this block): the finger width above (+1.0 dB at ss_cold, +0.1 dB at ss_hot) and CS 1.2 mm. Outside it,
same bench with CS 0.8 mm: VCG = VDD instead of 0.97 VDD gave ss_cold +0.8 dB and ss_hot +0.7 dB; duty 50 % instead
of 45 % another +0.3 dB; peak stress stays far inside its limits (hv Vds 2.2 V, Vgd 1.6 V at ff_cold, kdc 0.4).
Left to the bias and buffer blocks.
