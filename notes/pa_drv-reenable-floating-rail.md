# pa_drv: first-stage node pumped above VDD at the re-enable (open)

What failed: in the signoff run after the slow-corner fix, stress_lv read 1.330 V at ff_cold (1.299 V at ff_hot),
over the 1.3 V row. The peak is between the NAND output S1 of xdrvp (drain of MN1I, gate of MN2) and VSS, at
764 ns: 84 ns after the burst's re-enable, while the sequencer is in FAST (buffers on, drivers still off).

Cause (read from the run's waveforms and the netlist; not isolated in a separate run): while the driver is off,
its stages 1 to 5 sit on the rail VDDV behind the open header MPH, which nothing holds; S1 is tied to VDDV through
the NAND's enable PMOS. The buffer output toggles the NAND's input at 2.4 GHz during FAST, and its gate-drain
coupling pumps S1 and VDDV above VDD (their PMOS bulks are on VDD, so only the junction to the n-well limits
them). At the first enable VDDV starts from the operating point; at the re-enable it starts near VDD, left there
when the previous burst ended, so the peak is higher.

Fix (planned, not done): put the PMOS bulks of stages 1 to 5 on VDDV and empty VDDV while the driver is off (as
MNDO does for the last stage's rail), so the whole off chain rests at VSS and nothing is pumped against VDD.
