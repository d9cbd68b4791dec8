# pa_drv: at the re-enable the duty loop's control started at 0 V, and the supply fell to 0.90 V (R29; fixed by holding X and VC as a pair)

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
- Third fix, kept: X and VC held as one pair while the chain is parked (ENCB high: OFF, FAST, after the soft
  stop), so neither moves alone across CC. MNXV1/MNXV2 (1/0.13 um each, gates ENCB and PONB, a new minimum
  inverter on PON) tie X to VC while PON is low; MNXC (0.5/1 um, gate ENCB) pulls the pair to VSS, slower than
  the tie merges it. In FAST the tie opens and the preset lifts VC to VPRE while MNXC holds X at VSS (MN2S off);
  drv_en releases X with ENC, and VC at VUP as before. Between VUP falling and ENC falling at the stop both still
  float, as before. Scratch deck (pa_buf, pa_drv and one 1.2 mm switch; PON then EN 125 ns later, a stop, the
  same again) at ss_cold: X and VC just before the second EN 0.000 and 0.334 V (0.444 and 0.023 V without the
  fix), the same as at the first EN; at ff_cold and ff_hot 0.000 and 0.368 / 0.366 V, X at least -0.079 V (at
  the bias's release, both enables alike).
- Bursts (`signoff sim signoff/classe_pa.toml burst --corner C --samples 0`; pa_drv, pa_buf and pa_outnet as
  schematics, pa_core and pa_cgbias extracted), fixed against before (doc/datasheet.md's CI run):
  ss_cold vdd_min_v 0.9913 V (0.8769), vdd_max_v 1.0044 (1.133), lv_vmax_v 1.1764 (1.233), wake_ns 279.17,
  pout_dbm 12.613, ready_margin_ns 18.55 (16.05), hv_vgd/vds/vdb 1.027 / 1.405 / 1.371 V. The re-enable's
  minimum is 0.9919 V against the first enable's 0.9920 V; VC is 0.328 V at both drv_en edges, X 0.000 V.
  ff_cold lv_vmax_v 1.2569 V (1.257), vdd_min_v 1.0781, vdd_max_v 1.106, hv 1.492 / 1.823 / 1.983 V.
  ff_hot lv_vmax_v 1.2518 V (1.252), vdd_min_v 1.0787, vdd_max_v 1.1056, hv 1.411 / 1.749 / 1.909 V.
  tt vdd_min_v 1.0305 V (1.035), vdd_max_v 1.0551, lv_vmax_v 1.2077, wake_ns 253.33 (250), ready_margin_ns 44.30
  (47.63). ss_hot vdd_min_v 0.9909 V (0.9855), vdd_max_v 1.0044, lv_vmax_v 1.1575, wake_ns 270.0 (262.9),
  ready_margin_ns 27.71 (34.79). The wake moves by -2.5 to +7 ns over the corners; the first enable now starts
  with X at 0 V instead of below VSS (-0.14 V in the scratch deck at ss_cold, kicked by the preset), which is the
  likely cause (not isolated). At ss_cold the burst's minimum is now at the stop (473.7 ns), not at an enable.
- Other rows on the fix, one run each (`signoff sim signoff/classe_pa.toml BENCH --corner C --samples 0`), against
  the CI run: pa at all five corners as before to the third digit (tt 14.591 dBm, 31.36 %, 21.63 mW; duty 43 to 47 %
  on both sides everywhere). dutyloop pm_deg 84.54 / 78.85 / 68.29 / 87.57 / 85.45 (tt, ss_hot, ss_cold, ff_hot,
  ff_cold; was 84.64 / 79.0 / 68.57 / 87.65 / 85.53), duty_min_pct and duty_max_pct unchanged. bufstart duty_pct
  unchanged (44.92 to 46.68 %); settle_ns 29.5 / 44.6 / 54.6 / 33.1 / 28.1 (was 38.2 / 40.0 / 58.4 / 45.2 / 31.9):
  VC now starts from 0 V in OFF and the preset lifts it as EN and PON rise together (cause not isolated). bufloop
  unchanged. Power-down at ff_hot: pdn 1.907 uA (1.906), pdnoff 1.867 (1.863), pdncar 1.871 (1.867).
