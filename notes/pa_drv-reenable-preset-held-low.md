# pa_drv: at the re-enable the duty loop's control started at 0 V, and the supply fell to 0.90 V

- Failed: the burst at ss_cold (`signoff sim signoff/classe_pa.toml burst --corner ss_cold --samples 0`, main
  c1c4ae3): vdd_min_v 0.8997 V at 783.8 ns, 3 ns after the re-enable's drv_en (row vdd_min: at least 0.95 V);
  the first enable's minimum was 0.987 V. The re-enable's supply stepped from 1.083 V to 0.90 V within 10 ns.
- Cause (read from the run's saved nodes): through the re-enable's FAST window the preset held VC at 0.02 V
  instead of VDD/3 (VPRE 0.026 V against 0.329 V at the first enable), so the chain started at the control's end.
  The OTA's output X was left at about 0.45 V when its bias switched off at the stop (VUP low, nothing holding
  X); MN2S (16/1 um) on X then sank more than the preset divider's 33 kohm could source. The first enable starts
  from the operating point, where X is at 0 V, so it never showed it.
- Fix: MNXC (1/0.13 um) holds X at VSS while VUPB is high (the loop's bias off), so MN2S is off and VC follows
  the preset in FAST, and stays frozen down a stop's ramp as before.
