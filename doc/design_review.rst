===============================================================================================
Design review: findings R1 to R24, the cases of the second review, and the runs that close them
===============================================================================================

Each finding of the design review (its text is in the shared design review, not copied here), the design's
answer, and the run or test that shows it closed, or why it is open. Figures are schematic (transistors, no
extraction) unless said. Runs: ``signoff run signoff/classe_pa.toml`` (the README's table) and the single-bench
runs named in each entry, ``signoff sim signoff/classe_pa.toml BENCH --corner C --samples 0``.

Revision 1: R1 to R11
=====================

The entries R1 to R11 keep the figures of the first cut's run where nothing newer is named (12 mm CG, bulk on
VSS); the revision 2 entries below say what changed since.

R1: CG device current-limited at ss_cold
----------------------------------------
Answer: VCG = 0.995 VDD (rppd divider, ``pa_cgbias``); CG 12 mm as 125 copies (per-instance gate resistance, ``notes/pa_core-cg-gate-resistance.md``); CS 1.2 mm so its drop does not eat the CG overdrive. CG bulk on VSS: the kit's isolated p-well (isolbox) is not used in this cut.

Shown by: pa at tt and ss_cold: pa tt 14.95 dBm, 26.4 % PAE, 118 mW; ss_cold 13.15 dBm, 27.6 %, 74.5 mW; ss_hot 12.64 dBm, 23.1 %, 79.0 mW.

State: open: pout is met at every corner, with 0.6 dB of margin at ss_hot before any extraction; the CG device at VCG ~ VDD is still the limit. The isolated-well bulk is not tried.

R2: Class-E point does not close; mixed formulas
------------------------------------------------
Answer: per-side load from searches on the worse of tt and ss_cold: R = 32 ohm (balun by the specification's equations), L0 1.45 nH absorbs the hv drain capacitance (sub-optimum, current-limited operation: ``notes/pa_outnet-load-55-ohm.md``).

Shown by: pa at tt and ss_cold: pout, pae, pdc (R1 line).

State: open: not a Class-E point (the drains swing about 2 V peak); pae missed at ss_hot (23.1 %), ff_hot (20.5 %) and ff_cold (22.9 %).

R3: driver budget 2 to 4 times short
------------------------------------
Answer: pa prints pdrv_mw beside pae_pct at every corner.

Shown by: pa, every corner: pdrv_mw 18.9 mW at tt, 15.4 to 15.5 mW at ss, 22.4 to 22.6 mW at ff (both sides), printed beside pae_pct at every corner.

State: shown; the driver is within its 18 mW budget only at the slow corners (18.9 mW at tt).

R4: hv drain-source stress without margin
-----------------------------------------
Answer: the drains swing about 2 V peak in normal running (current-limited CG); stress figures over the whole burst.

Shown by: burst at ff_hot and ff_cold: hv_vds_max_v 2.10 V (ff_hot), 2.25 V (ff_cold); hv_vgd_max_v 1.54 and 1.66 V.

State: closed for this cut (limits 3.6 and 3.3 V); the switch duty is 56 to 57 % at every corner, not the planned 45 % (a 45 % offset lost pulses at ss_cold: ``notes/pa_drv-ss-cold-duty-balance.md``).

R5: full-current steps ring the supply
--------------------------------------
Answer: VDD decap 516 pF, 232 pF of it through a 1 ohm rppd (``pa_outnet``); VCG clamp through rppd, fall time constant 25 to 40 ns (``pa_cgbias``); soft start and stop of the stack current in ``pa_drv`` (last-stage rail ramped over 10 to 20 ns, ``notes/pa_top-supply-overshoot-at-run.md``).

Shown by: burst vdd_max_v and lv_vmax_v over EN rising and falling: vdd_max_v 1.07 V tt, 1.12 V ff_hot, 1.13 V ff_cold (was 1.20 V at tt and 1.24 V at ff_hot before the soft start); lv_vmax_v 1.284 V ff_hot, 1.293 V ff_cold (``signoff run signoff/classe_pa.toml`` after the drivers' rail was held through FAST; 1.330 V at ff_cold before).

State: supply ringing closed; stress_lv met at both fast corners, 7 mV inside the row: the re-enable pumping of the drivers' floating first-stage rail was closed by the PON port (``notes/pa_drv-reenable-floating-rail.md``).

R6: without REFCLK the sequencer cannot reach OFF
-------------------------------------------------
Answer: every flop reset asynchronously by EN low; REFCLK AND EN before any flop; the fast PMOS conducts only on FC AND BIAS_ON (local NAND in ``pa_cgbias``).

Shown by: pdn at ff_hot, windows with REFCLK running and stopped: idd_ua 1.86 uA at ff_hot, the worst of the four windows. The Icarus reset test from X and the pdn run after a supply ramp are not built (pending).

State: closed in pdn; the reset test from X and the supply-ramp run are pending.

R7: complement controls had no driver
-------------------------------------
Answer: every block control active high; each cell makes its complements with local inverters (``pa_buf`` ENB, ``pa_drv`` ENB, ``pa_cgbias`` BONB, FCN, FCE).

Shown by: pdn at ff_hot (R6 line); burst wake_ns at WCNT 4 (README) and ``make wcnt0``.

State: closed: pdn meets 5 uA; burst wakes at WCNT 4 (and the WCNT 0 record in the README).

R8: driver disable fought its last stage
----------------------------------------
Answer: the enable gates the first stage (NAND) and the chain's rail; disabled OUT is low and static; the output NMOS is a keeper.

Shown by: pdn (driver off current inside idd_ua); bufstart off current.

State: closed: idd_ua 1.86 uA at ff_hot with the drivers off.

R9: power-down current under-budgeted
-------------------------------------
Answer: buffer stack off by an hv header and a footer; driver chain behind an hv header; REFCLK gated by EN before any flop.

Shown by: pdn at ff_hot, carrier on and off, REFCLK running and stopped: idd_ua 1.86 uA at ff_hot, the worst of the four windows.

State: closed against the 5 uA row and the 3 uA target (1.86 uA); each buffer now leaks 0.7 uA at ff_hot against its 0.3 uA share (``notes/pa_buf-off-current-without-roff.md``).

R10: EN glitch restarted the switches into a ringing drain
----------------------------------------------------------
Answer: drv_en and ready fall asynchronously and rise only from synchronised state after OFF.

Shown by: burst: a 15 ns EN glitch 20 ns after EN falls; the post script fails if READY rises before the re-enable; stress figures include it. The sequencer bench's glitch cases are not built (pending).

State: closed in burst at every corner (READY stays low through the glitch; READY comes back 201 ns after the re-enable); the sequencer bench is pending.

R11: CI time
------------
Answer: burst 920 ns, pa 160 cycles from the operating point, pdn 180 ns; minutes per bench in the README.

Shown by: CI log and the README's table of bench minutes.

State: shown: the signoff run took 20 minutes on 8 cores (burst up to 19 min a corner, pdn 11 min, pa about 1 min a run; the README lists them); the burst is 920 ns, over the planned 600 ns, to hold the first enable for 600 ns (second review, case 2).

Revision 2: R12 to R24
======================

@R12_24@

Second review: cases that held
==============================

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
