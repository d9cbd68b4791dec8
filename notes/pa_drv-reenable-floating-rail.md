# pa_drv: first-stage node pumped above VDD at the re-enable (fixed by holding the rail through FAST)

What failed: in the signoff run after the slow-corner fix, stress_lv read 1.330 V at ff_cold (1.299 V at ff_hot),
over the 1.3 V row. The peak is between the NAND output S1 of xdrvp (drain of MN1I, gate of MN2) and VSS, at
764 ns: 84 ns after the burst's re-enable, while the sequencer is in FAST (buffers on, drivers still off).

Cause (read from the run's waveforms and the netlist; not isolated in a separate run): while the driver is off,
its stages 1 to 5 sit on the rail VDDV behind the open header MPH, which nothing holds; S1 is tied to VDDV through
the NAND's enable PMOS. The buffer output toggles the NAND's input at 2.4 GHz during FAST, and its gate-drain
coupling pumps S1 and VDDV above VDD (their PMOS bulks are on VDD, so only the junction to the n-well limits
them). At the first enable VDDV starts from the operating point; at the re-enable it starts near VDD, left there
when the previous burst ended, so the peak is higher.

Attempt 1 (scratch copy, not adopted): the PMOS bulks of stages 1 to 5 on VDDV, and an 8 um NMOS emptying VDDV
while the driver is off (as MNDO does for the last stage's rail), so the off chain rests at VSS. Bursts
(`signoff sim signoff/classe_pa.toml burst --corner ff_cold`, and ff_hot): 1.3019 V at ff_cold, 1.2921 V at
ff_hot; pa at tt unchanged (14.95 dBm, 26.3 %). The re-enable peak is gone; the worst pair moved to the same S1
node at the first RUN start (197 ns), where S1 overshoots the internal supply (1.128 V) by 0.17 V while the chain
starts. Still 1.9 mV over the row, so the change was left out of this landing (pdn, the slow corners and bufstart
were not rerun on it).

Then open: the lv row leaves 0.2 V above the fast corner's 1.1 V for every coupling kick. Next: slow S1's first edges
at the start (the NAND's enable and the hard header both ramp), then rerun every corner.

Fix (R15, adopted): pa_drv has a port PON, fed from buf_en, and the header's gate is HOFF = NOR(PON, ENC). So
VDDV is held at VDD through FAST, and the NAND's enable PMOS MP1E (now 2 um, was 0.5 um) holds S1 there. Bursts
(`signoff sim signoff/classe_pa.toml burst --corner ff_cold`, and ff_hot): lv_vmax_v 1.2926 V at ff_cold,
1.2841 V at ff_hot, so the 1.3 V row is met with 7 mV of margin, short of the 1.22 V target. Other rows run on
the change, one corner each: pa at tt 14.95 dBm and 26.37 %, bufstart at ss_cold 59.2 ns, the same as before
the change. The worst pair after the fix was not read from the waveforms.

Update (R14): MPH and its NOR are gone; stage 1 runs from VDD itself, so there is no rail to float, and MP1E still
holds S1 at VDD while ENC is low (FAST included). PON now feeds the duty loop's preset divider (VC held at VDD/3
through FAST). Not shown in a burst: the one burst run at ff_cold on this design did not finish inside the bench's
30 minutes, so lv_vmax_v was not measured; ff_hot was not run.
