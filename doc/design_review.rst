===============================================================================================
Design review: findings R1 to R38, the cases of the second review, and the runs that close them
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

Shown by: pdn at ff_hot, windows with REFCLK running and stopped (README's run). The seq bench's reset test from X
(``bench/tb_pa_seq.sv``: from power-up with EN, REFCLK and WCNT unknown, and from live states with X forced into
every flop and the clock gate's latch, REFCLK stopped low, high and running): unknown_outputs 0 (row seq_reset).
The supply ramp at power-up (``make ramp``, ``bench/ramp.sp``, a record: ff_hot, VDD 0 to 1.1 V in 1 us, EN low,
the sequencer as sg13g2 cells on transistors): every control at most 0.12 V while the supply is under 0.23 V and
at most 67 uV once it passes VDD/2; 2.29 uA 300 ns after the ramp with REFCLK running, 2.17 uA with it held low.

State: closed (pdn and seq in CI; the ramp a record, run once on the circuits of the records' merge).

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

Shown by: burst: a 15 ns EN glitch 20 ns after EN falls; the post script fails if READY rises before the re-enable; stress figures include it. The seq bench: nine EN glitches of 5 to 28 ns (some across a REFCLK fall), EN falling at every fall from FAST's start to past READY and four low-going glitches in RUN, every output checked to fall with EN and rise only on a counted fall (row seq_bench, failures 0).

State: closed in burst at every corner and in the seq bench.

R11: CI time
------------
Answer: burst 920 ns, pa 160 cycles from the operating point, pdn 180 ns; minutes per bench in the README.

Shown by: CI log and the README's table of bench minutes.

State: shown: the signoff run took 20 minutes on 8 cores (burst up to 19 min a corner, pdn 11 min, pa about 1 min a run; the README lists them); the burst is 920 ns, over the planned 600 ns, to hold the first enable for 600 ns (second review, case 2). Later revisions grew CI to 39 minutes (pdn from a burst with the sequencer's cells on transistors, the model, sequencer and flow benches, the faults); on 2022966 it takes 24 minutes on a clean clone (burst 10.1 min at most, pdn 8.1, the faults 5.3 after the rows): pdn's carrier is written as a B source without breakpoints at trtol 20 (``notes/bench-pdn-carrier-breakpoints.md``), the model bench runs its pa deck beside its block benches, and the three configurations run one job a core.

Revision 2: R12 to R24
======================

R12: PAE missed at three corners; the stack turned on at 2.0 to 2.4 V
----------------------------------------------------------------------
Answer: the CG pair (``pa_core``) in the kit's isolated p-well with its bulk on VBB = 0.45 VDD (``pa_cgbias``), 7.5 mm
a side (was 12 mm); the network retuned (L0 1.1 nH, R 24 ohm, Cs 19.6 pF, Lch 0.2 nH). Notes:
``notes/pa_core-ss-hot-width.md``, ``notes/pa_outnet-zero-voltage-turn-on.md``, ``notes/pa_core-pae-short-of-30.md``.

Shown by: pa at every corner in the README's run: pae_pct and vd_on_v.

State: PAE and pout closed, zero-voltage turn-on open. On the extracted core with the duty loop at 45 % the network
was retuned twice (L0 0.85 nH, R 34 ohm: ``notes/pa_outnet-extracted-core-45-duty.md``; then L0 0.78 nH, R 33 ohm
with pa_drv's MN6 at 220 um: ``notes/pa_drv-pa_outnet-hot-corner-retune.md``): PAE 25.8 to 30.7 % and pout 12.44 to
15.57 dBm at the five corners in the README's run (rows pae, pout, function met), on pa_cgbias without its wiring
resistance; with it (outside CI) PAE at ss_hot is 24.91 % (R18). The extracted drain carries 1.6 pF
more inside the CG units (``notes/pa_core-drain-vcg-capacitance-in-the-units.md``), and the drain is still at 1.3 to
2.0 V at turn-on (row vd_on pending).

R13: the switch-gate duty is set open loop
------------------------------------------
Answer: a duty loop in ``pa_drv``: the switch gate averaged by rppd and cap_cmim against a 0.2156 VDDO tap, an OTA
skewing stage 2, current-starved (48/24 um starve devices, 9/5 um floors); notes ``notes/pa_drv-duty-*.md``.

Shown by: rows duty_p, duty_n and their mismatch rows (pa), bufstart_duty, dutyloop_pm (dutyloop), and the
crossings (``doc/crossings.md``).

State: closed at the corners: duty 45.2 to 46.2 % on both sides at the five corners and 44.4 to 46.6 % over the 10
tt mismatch samples (pa on the extracted core, the README's run; rows duty_p, duty_n, duty_p_mismatch,
duty_n_mismatch); at the five crossings 45.3 to 46.3 % (bufstart) and 45.0 to 46.5 % (pa) (``doc/crossings.md``). The loop's range at the fast corners is R22's.

R14: no series header in the fast path; the chain at ss -40 C and 0.90 V
-------------------------------------------------------------------------
Answer: the header MPH is gone from stages 1 to 5 (they sit on VDD, parked by the NAND on ENC); pa_buf's footer
is gone (``notes/pa_buf-footer-before-header.md``); stage 2 made 1.5 times stronger for ss_cold
(``notes/pa_drv-ss-cold-pulse-loss-with-loop.md``).

Shown by: the row chain_ss_cold_0v9 (bufstart at ss_cold, 0.90 V).

State: open: at 0.90 V and ss -40 C the chain toggles 3 to 4 times and stops; two attempts in
``notes/pa_drv-ss-cold-0v9.md`` (a fanout-1.7 chain, about 3 mW more a cell, not built). At 1.0 V it passes at
every corner and crossing.

R15: lv stress at ff_cold from the drivers' floating first-stage rail
---------------------------------------------------------------------
Answer: the header held on through FAST by PON (buf_en) and a 2 um NAND enable PMOS
(``notes/pa_drv-reenable-floating-rail.md``).

Shown by: burst lv_vmax_v at ff_hot and ff_cold (README's run).

State: lv_vmax_v 1.252 V at ff_hot, 1.257 V at ff_cold in the README's run (limit 1.3 V; the 1.22 V target is not
met).

R16: the slow VCG divider was as strong as the fast path
--------------------------------------------------------
Answer: the slow top is 598 ohm, a quarter of the fast path's strength; the VBB divider follows the same rule (3 k
slow, 200 ohm fast); counts under 4 wait 48 REFCLK cycles for the slow dividers
(``notes/pa_cgbias-slow-path-strength.md``, ``notes/pa_cgbias-vbb-foot-order.md``).

Shown by: burst wake_ns at WCNT 4 at every corner (README's run); the bias cell with the core as load (scratch
deck, all corners): VCG within 2 % 45 to 75 ns and VBB 56 to 91 ns after BIAS_ON.

The WCNT sweep (``make wcnt-sweep``, bench wake, tt, transistors with pa_core and pa_cgbias as classe_pa simulates
them; ``doc/wcnt_sweep.csv``): counts 0 to 3 wake in 1625.4 ns (the 48-cycle wait), counts 4 to 7 in 250, 281.25,
312.5 and 343.75 ns, each with READY 32 ns after it (31.6 at counts 0 to 3) and 14.78 dBm.

State: closed: at count 4 the window carries the wake-up (250 ns against 1625 ns without it). The full burst at
WCNT 0 (``make wcnt0``) was not rerun; the wake deck ran count 0 to its end.

R17: READY before the output; a runt clock edge at EN rising
------------------------------------------------------------
Answer: REFCLK blocked by a NAND2 on EN, then the kit's latch clock gate (``rtl/pa_clkgate.sv``): the flops count
REFCLK's falls, and EN rising with REFCLK high makes no short pulse. READY two cycles after drv_en (one was not
enough at ss_cold: ``notes/pa_seq-ready-before-output.md``). The burst's EN rises 0.5 ns after a REFCLK fall.

Shown by: burst ready_margin_ns (row ready_after_wake) at every corner; the seq bench's phase sweep (EN rising at
32 offsets over one REFCLK period: FAST on the third counted fall, no runt edge counted; row seq_bench).

State: ready_margin_ns 32.0 at tt, 16.7 at ss_hot, 1.67 at ss_cold, 44.5 at ff_hot, 38.6 at ff_cold in the
README's run (row ready_after_wake met; thin at ss_cold); the seq bench's phase sweep passes.

R18: capacitance-only extraction would hide wiring loss
-------------------------------------------------------
Answer: ``signoff/pa_core.toml`` extracts the drawn core with resistance (``parasitics = "rc"``) for its own ron
row; ``signoff/classe_pa.toml`` simulates the drawn core through ``layout/pa_core_pex.py`` (``make pex``): Magic's
devices and capacitance with the wiring's resistance computed from the drawing and the p-well's spreading resistance
added by hand (3 kohm/sq; the arithmetic is in the written netlist), one device a column, because Magic's own
netlist (7,000 fingers as devices) keeps one pa run past 27 minutes
(``notes/layout-pa_core-extracted-run-time.md``). Its wiring resistance is about 69 % of Magic's
(``notes/layout-pa_core-pex-resistance-short.md``). pa_cgbias is simulated from Magic's capacitance with each
device's fingers merged (``layout/merge_fingers.py``): its rc extraction, 437 fingers as devices, kept CI past its
7,200 s (``notes/layout-pa_cgbias-extraction-in-classe_pa.md``); its wiring resistance is left out of classe_pa and
kept in its own configuration. With it (Magic's rc extraction of pa_cgbias, outside CI) pa at ss_hot gives PAE
24.91 % against 25.79 % merged: the bias cell's wiring resistance is not negligible for the row pae (R23).

Shown by: pa and burst on the extracted core in CI; pa_core's configuration (DRC, LVS, ron, fault_layout).

State: answered: pout, pae and the burst are judged on the extracted core in CI; what they show is under R12.
pa_core's ron row misses at ss_hot on Magic's rc extraction (2.198 ohm against 2.0, pending).

R19: measurement tests that could not fail
------------------------------------------
Answer: tests with known, unequal answers: bulk pairs in the lv stress and the worst device in both orders
(``tests/test_stress.py``), power moving in the final window and READY inside it (``tests/test_post_checks.py``),
pout, Pin and h2 of the pa bench with known values (``tests/test_post.py``); an instance the stress reader does not
understand (``params:``, spaces around ``=``, an unknown subcircuit) is an error; the burst saves every MOS terminal
node and no other internal node, without interpolation (``tools/savelist.py``, ``notes/bench-burst-raw-size.md``);
pdn windows of two REFCLK cycles 300 ns after the carrier moved, REFCLK held high too, and pdnburst from a burst's
end (``notes/bench-pdn-run-time.md``). Each new test was run against a copy of the script with its slip put in, and
failed there.

Shown by: ``make pytest``; pdn and pdnburst at ff_hot (now pdnoff, pdncar and pdn, the start from a burst).

State: closed.

R20: PAE estimate left out the switch gates' charge
---------------------------------------------------
Answer: CS and CG widths chosen in pa bench searches with the real driver (the comments beside M1 to M4 in
``pa_core``): 1.2 mm CS, 7.5 mm CG.

Shown by: pa pae_pct and pdrv_mw at every corner.

State: the 25 % row is met at every corner on the extracted core (R12): the last stage's NMOS (the turn-off edge)
was scaled to 220 um; scaling the whole last two stages cost more driver power at ff_hot than it gave
(``notes/pa_drv-pa_outnet-hot-corner-retune.md``). The drivers take 19 to 28 mW (pa), over their 14 mW budget; the
30 % target is met at tt only (30.7 %; ss_cold 29.7, ff_cold 29.5).

R21: the duty loop's filter starts railed
-----------------------------------------
Answer: the filter node held at the tap and the control at its preset (VDD/3) in OFF and FAST, released by drv_en;
the pa and dutyloop benches start from that released state (``notes/bench-pa-duty-loop-start.md``).

Shown by: burst duty_ready_pct_p/n (the duty over 10 cycles from READY) at every corner.

State: shown by the burst's duty over the 10 cycles from READY at every corner (the README's table,
duty_ready_pct_p/n); the pa bench's start from the released state is a bench choice
(``notes/bench-pa-duty-loop-start.md``).

R22: the buffer's trip cannot be the actuator
---------------------------------------------
Answer: the actuator is stage 2 of pa_drv; the buffer keeps its self-bias.

Shown by: dutyloop duty_min_pct and duty_max_pct (rows dutyloop_min, dutyloop_max) at every corner and crossing.

State: open at the fast corners: the range is 35.8 to 57.1 % (ff_hot) and 36.2 to 58.4 % (ff_cold) against 30 to 60
(pending); at tt 22.4 to 60.9 % (README's run); the floors that would widen it lose pulses at ss_cold
(``notes/pa_drv-duty-floor-sizing.md``).

R23: VBB ripple through the drain-well capacitance
--------------------------------------------------
Answer: VBB decoupled at the well (12 cap_cmim units in ``pa_cgbias``), printed by pa; the well's bulk current is
-3 to +3 uA averaged over time.

Shown by: pa vbb_ripple_mv at every corner (row vbb_ripple).

State: open. With the well's spreading resistance in the extracted core, pa reads the ripple inside the well
(column 4): 77 to 136 mV peak-to-peak in the README's run (row vbb_ripple pending); at the port 3 to 6 mV there,
80 to 139 mV with the bias cell's rc extraction (an earlier run). Each
unit's own spreading resistance sets it, so the metal feeds from both edges did not help
(``notes/pa_core-well-ripple-after-straps.md``); taps on both sides of each CG row, narrower fingers, decap inside
the ring, or the fallback of each CG bulk on its source are left.

R24: the clock-gating cell toggles with REFCLK running
------------------------------------------------------
Answer: the NAND2 on EN holds the gating cell's clock still while EN is low.

Shown by: pdn at ff_hot, REFCLK running and held high and low (README's run).

State: at ff_hot in the README's run: pdn (after a burst) 1.91 uA, pdnoff (REFCLK running, held high, held low)
1.86 uA, pdncar (carrier on, REFCLK running, held high) 1.87 uA (limit 5 uA, target 3 uA); the run before the
drive's stages 3 to 5 were cut read 2.14 and 2.10 uA; the schematic bias cell read 1.25 and 1.34 uA; the first
cut read 1.86 uA with REFCLK ANDed into the flops.

Revision 3: R25 to R38
======================

The third review read the drawn core (``../shared/design-review.md``, revision 3). This revision answers R28,
R29, R31 and the CI time, and records attempts at R32/R37 and R38; R25 to R27 and R33 to R36 are not taken up
in it. Figures marked CI come from the README's run; the others name their single-bench run.

R25: two extractions of the same drawing disagree
-------------------------------------------------
Answer: none in this revision: ``make fullrc``, the gap note and a reduction of Magic's own netlist are not built.

State: open. The pout and pae rows are still judged on the stand-in (``layout/pa_core_pex.py``, pa_cgbias merged
without wiring resistance); the README and the datasheet say so, and the margins they state are the stand-in's.
Magic's rc extraction also gives a higher second harmonic at tt and the ff corners, so the h2_dbc figures are not
a bound.

R26, R33, R36: a tracked VBB
----------------------------
State: not taken up: the plan makes it conditional on the reconciled netlist (R25), which is not built.

R27, R34, R35: the last stage behind its header
-----------------------------------------------
State: not taken up. R35's hazard (circuits keyed on VDDO) does not arise while VDDO is the header's own rail;
the re-enable's fault under R29 is a neighbour of it (the duty loop's OTA left floating while its bias is off).

R28: READY 1.7 ns after the output is within 1 dB at ss_cold
------------------------------------------------------------
Answer: READY rises on the REFCLK rise 2.5 cycles after drv_en (``rtl/pa_seq.sv``; half a cycle later than
before), about 298 ns after EN at the default count; the project's row ready_after_wake is now at least 10 ns.

Shown by: burst ready_margin_ns at every corner (CI); the seq bench checks READY only on a REFCLK rise
(``notes/pa_seq-ready-margin-ss-cold.md``). The margin needs a REFCLK duty of 27 % or more.

State: closed: ready_margin_ns 16.0 ns at ss_cold, 34.8 ss_hot, 47.6 tt, 54.2 ff_cold, 59.7 ff_hot (CI); the row
ready_after_wake is met at every corner.

R29: the supply falls to 0.90 V at the re-enable
------------------------------------------------
Answer: the burst prints vdd_min_v over the whole run (both enables, the glitch and the off time); the project's
row vdd_min is at least 0.95 V at every corner. Cause found: after a stop the duty loop's OTA output X floated at
about 0.45 V, MN2S held the control VC at 0 V against the preset, and the chain restarted at full duty. Fix: while
the chain is parked, X and VC are tied as one pair (MNXV1/MNXV2) and pulled to VSS (MNXC); in FAST the tie opens,
the preset lifts VC while X stays at VSS, and drv_en releases both, so a re-enable starts as the first enable does.

Shown by: burst vdd_min_v and lv_vmax_v at every corner (CI); ``notes/pa_drv-reenable-preset-held-low.md`` (two
fixes that each moved one of the pair alone and broke stress_lv, then the third, kept).

State: closed: vdd_min_v 0.991 V at ss_cold (was 0.877), the re-enable's minimum equal to the first enable's;
lv_vmax_v unchanged at the ff corners (CI figures in the README).

R30: the wake-up's budget
-------------------------
State: a goal, not taken up (the 400 ns row holds at every corner, CI).

R31: WCNT 1 to 3 waited 1.5 us
------------------------------
Answer: counts 1 to 7 each charge for their own window, then RUN; count 0 turns acceleration off and waits 48
cycles (1.5 us) for the slow dividers. The WCNT record prints how far VCG and VBB are from final when the drivers
start.

Shown by: the seq bench (WCNT 0 to 7; CI) and the WCNT record (``make wcnt-sweep``, ``doc/wcnt_sweep.csv``, in the
README): count 1 starts the drivers with VCG 9.9 % and VBB 16.2 % low, count 2 with VBB 2.9 % low.

State: closed as the review asks: the short counts' bias is shown by the record, not hidden.

R32, R37: the CG well behind its taps
-------------------------------------
Answer tried: CG fingers 1.6 um (156 units of 30 a side, the width kept) with a tap strip between each pair's
gate straps, so every CG row is tapped on both sides; pa_core_pex.py's well model followed (two-sided, 55.3 ohm a
unit, was 172.6).

Shown by: pa on that drawing's stand-in netlist at the five corners (``notes/pa_core-well-ripple-narrow-fingers.md``):
20.5, 15.0, 17.5, 32.7, 36.4 mV (was 102.6, 77.1, 77.7, 130.1, 136.0).

State: open (pending after three recorded attempts); the drawing was not adopted: Magic's rc extraction of it did
not finish inside signoff's 60 minutes (``notes/layout-pa_core-rc-extraction-time-out.md``), and its 0.67 pF more
drain wiring a side needs L0 at about 0.70 nH (``notes/pa_core-narrow-fingers-drain-capacitance.md``). The in-ring
decap was not drawn (the room over the CG rows is the cascode metal5 that ron needs).

R38: the drive's power
----------------------
Answer: a loss budget of the drive (``notes/pa_drv-loss-budget.md``: the chain's power is the charge it switches,
crowbar under 1 % a stage; the last stage 6.3 mW a side, 5.35 of it into the switch gate; stage 5 2.5 mW); stages
3 to 5 cut to 28/12, 40/17 and 110/70 um; the project's row pdrv_tt at most 18 mW.

Shown by: pa pdrv_mw at every corner (CI), bufstart at ss_cold (CI), ``notes/pa_drv-power-18mw.md``.

State: open (pending): pdrv_mw 21.6 mW at tt (was 23.7), 17.0 to 17.2 at ss, 26.0 to 26.2 at ff (CI of db26987;
21.9, 17.2 to 17.4 and 26.3 to 26.6 on 2022966, whose pa_core has more top metal over its columns); PAE rose
0.3 to 0.6 points (26.1 % at ss_hot, 31.4 % at tt) and pout fell 0.03 to 0.14 dB (12.30 dBm at ss_hot). The kept
last stage and stage 5 set a floor of about 18.2 mW; lighter cuts lost the chain at ss_cold (three recorded in
``notes/pa_drv-power-18mw.md``). The lighter stage 3 narrowed the duty loop's range at the fast corners (R22,
``notes/pa_drv-stage3-duty-range.md``), and the parked chain leaks less: pdn 1.91 uA at ff_hot (was 2.14).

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
