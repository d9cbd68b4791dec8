# pdn bench: no operating point at ff_hot

What failed: the pdn deck (the whole macro off, the sequencer as sg13g2 cells on transistors) stopped at ff_hot
with "Transient op failed, timestep too small" after gmin and source stepping; a supply ramp from zero with uic
ran instead but took 5 minutes for 100 ns and its current was still settling (4.3, 2.5, 1.9 uA in successive
20 ns windows), so it measured the start-up, not the leakage.

Cause: in power-down several nodes sit between two off devices (the cascode nodes under the off common-gate
devices, the drivers' switched rails behind their off headers, the buffers' switched rails) and have no DC path
but leakage, which the operating-point solver could not resolve.

Fix: `.options rshunt=1e12` in the pdn deck: a 1 Tohm resistor from every node to ground lets the operating point
converge; it adds at most 1 pA/V a node, well under 1 nA for the macro, against the 5 uA row. The transient then
starts settled: 1.1 to 1.2 uA at ff_hot in all four windows.
