Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, before any circuit. Each entry says what held for the
plan, what the design does now, and which run or row shows it. Figures come from the runs named in ``README.md``.

1. WCNT of 0 to 3 started the driver before VCG and the buffer were up
-----------------------------------------------------------------------
Held for the plan: with WCNT = 0 the sequencer went from the synchroniser straight to RUN, and a window of one to
three REFCLK cycles (31 to 94 ns) is shorter than the slow divider's settling (VCG to 1 % in 170 ns at ss_cold in
the scratch runs that sized pa_cgbias, divider alone) and than the buffer's start-up allowance (100 ns).

Now: ``rtl/pa_seq.sv`` times RUN apart from the fast-charge window. For WCNT >= 4 RUN starts when the window
ends; for WCNT < 4 it starts after N_SLOW = 8 reference cycles (250 ns) from FAST's start, which covers the
divider alone at the worst corner and the buffer's start-up. The ``wcnt0`` make target records the burst at
WCNT = 0. The self-checking sequencer bench (``seq``) that is to gate this for every count is not built yet; the
rule is written in its pending row.

2. The wake-up row could not read above 400 ns
-----------------------------------------------
Held for the plan: a 600 ns record held the first enable for under about 380 ns, so "final" power was the power
just before EN fell and the row compared the output with itself.

Now: the burst holds the first enable for 600 ns; the final power is the average of its last 100 ns, and the
post script (``tools/post.py burst``) fails unless the two halves of that window agree within 0.1 dB. EN's fall,
a 15 ns glitch during ring-down and the re-enable follow in the same run, and their peaks feed the stress rows.

3. PAE and supply power were measured before the buffer's bias had settled
---------------------------------------------------------------------------
Held for the plan: 30 cycles from the operating point left the coupling capacitor's charge, and so the duty,
unsettled.

Now: the pa bench runs 160 carrier cycles (67 ns) and takes its figures over the last 30; the post script fails unless
output power and supply power over those 30 cycles agree with the 30 before within 0.05 dB and 1 %.

4. The coils' RF resistance at DC hid drain overstress
-------------------------------------------------------
Held for the plan: the same resistance at DC lowers the drain supply and so the drain peak.

Now: ``design/coil.spice`` keeps the specified Q at 2.4 GHz and takes its DC resistance from ``kdc = Rdc / R0``:
1 for the power benches (pa, pdn), 0.4 (a lower bound: Rac/Rdc = 2.5) for the stress bench (burst), through an
R-L ladder with the same impedance at the carrier.

5. Capacitance-only extraction let the power and PAE rows pass without wiring loss
-----------------------------------------------------------------------------------
Held for the plan: the planned extraction had no metal or via resistance in the drain, cascode, source and
ground paths, where each side carries about 35 mA DC.

Now: the core is not drawn yet. The rule is written in the layout's pending row: the extracted netlist that the
pout and pae rows judge must carry the resistance of those paths (resistance extraction, or the kit's sheet and
via resistances from the drawn geometry).
