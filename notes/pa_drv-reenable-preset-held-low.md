# pa_drv: at the re-enable the duty loop's control starts at 0 V, and the supply falls to 0.90 V (R29, open)

- Failed: the burst at ss_cold (`signoff sim signoff/classe_pa.toml burst --corner ss_cold --samples 0`, main
  c1c4ae3): vdd_min_v 0.8997 V at 783.8 ns, 3 ns after the re-enable's drv_en (row vdd_min: at least 0.95 V);
  the first enable's minimum was 0.987 V. The re-enable's supply stepped from 1.083 V to 0.90 V within 10 ns.
- Cause (read from the run's saved nodes): through the re-enable's FAST window the preset held VC at 0.02 V
  instead of VDD/3 (VPRE 0.026 V against 0.329 V at the first enable), so the chain started at the control's end.
  The OTA's output X was left at about 0.45 V when its bias switched off at the stop (VUP low, nothing holding
  X); MN2S (16/1 um) on X then sank more than the preset divider's 33 kohm could source. The first enable starts
  from the operating point, where X is at 0 V, so it never showed it.
- First fix, not kept: MNXC (1/0.13 um) holding X at VSS while VUPB is high. The same burst at ss_cold: vdd_min_v
  0.991 V and vdd_max_v 1.004 V (was 1.083), but lv_vmax_v 1.2815 V across MPS of the n side (was 1.188, set
  elsewhere): pulling X down kicks the floating VC below VSS through CC, 0.28 V, which at 1.1 V would break the
  1.3 V row.
- Second fix, not kept: MN2E (4/0.13 um), a switch in MN2S's source, on with the loop's bias (VUP). Bursts at
  ss_cold and ff_cold (`signoff sim ... burst --corner ss_cold,ff_cold`): vdd_min_v 0.968 and 1.080 V, READY
  13.5 ns after the 1 dB point at ss_cold, but lv_vmax_v 1.3218 and 1.3716 V across MPB, the OTA's input PMOS, of
  the p side (row stress_lv: at most 1.3 at the ff corners). With MN2S cut off, MP2S (its gate PB floating with the
  bias off) lifts VC to 0.90 V while the driver is off, and the preset's pull to VDD/3 in FAST drives the floating
  X below VSS through CC: at ff_cold X reached -0.27 V at 126 ns as VC fell from 0.90 to 0.45 V.
- Not fixed: pa_drv keeps neither change, and the row vdd_min stays open. VC and X float as a pair through CC
  whenever the OTA is unbiased; what is left is to hold both while the bias is off (X at VSS and VC at its preset
  or at VSS through the stop, so neither is moved alone), and to show it over a stop and a re-enable at every
  corner.
