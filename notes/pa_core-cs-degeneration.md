# pa_core: a 0.8 mm CS switch starved the CG device

What failed: with CS 0.8 mm (the top of the first-cut range) and CG 12 mm, ss_hot gave 11.5 dBm, below the
specification's 12 dBm row before extraction.

Cause: the CS on-resistance is in the CG device's source. The CG overdrive is only 0.2 to 0.4 V (VCG 0.97 VDD,
hv threshold 0.63 to 0.74 V), so the 0.1 to 0.13 V on a 0.8 mm CS at the switch peak takes a third of it. DC sweep
at tt, VCG 0.97 VDD: 12 mm CG over 0.8 mm CS saturates at 110 mA with 0.13 V on the CS, where 2 mm CG over 0.7 mm CS
passes 18.8 uA/um of CG width with 0.04 V on the CS.

Fix: CS 1.2 mm. pa bench, ideal 45 % drive: ss_hot 11.5 / 12.7 / 13.3 dBm and tt 14.35 / 14.84 / 15.09 dBm at
0.8 / 1.2 / 1.6 mm. Cost: gate charge 1.13 / 1.74 / 2.3 pC per edge a side, drain power at tt 77 / 86 / 92 mW.
A last-stage lv inverter sized N 300 um, P 750 um a side, driven by ideal 35 ps edges, drew 13.5 mW at tt and
11.7 mW at ss_hot (both sides); with a taper of 4 the chain is near 24 mW at tt, over the 18 mW budget, so 1.2 mm
was taken and not 1.6 mm. The driver cell decides the final split.
