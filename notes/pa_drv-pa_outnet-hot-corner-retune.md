# pa_drv + pa_outnet: pout and PAE at ss_hot and ff_hot, the retune's failed steps

- Failed: on 046f7cb the pa bench (extracted core) gave ss_hot 11.85 dBm, 24.80 % and ff_hot 14.78 dBm, 24.64 %
  (rows: at least 12 dBm, 25 %). Scratch runs of that run's run.sp and cells.spice, only pa_outnet's values and
  pa_drv's last two stages changed (ngspice, one thread), ss_hot / ff_hot PAE:
  - balun R 42 ohm (L0 0.85 nH, MN6 100 um): 24.73 / 22.29 %, 11.73 / 14.21 dBm; R 30 ohm: 24.37 / 25.93 %.
  - stages 5 and 6 x1.5 (MN5/MP5 80/230, MN6/MP6 150/450 um; R 32 ohm): 25.11 / 24.56 %, ss_hot 12.40 dBm;
    pdrv 17.2 -> 20.4 mW (ss_hot), 25.8 -> 30.0 mW (ff_hot).
  - L0 0.65 nH (MN6 220 um, R 32 ohm): 22.35 / 29.37 %, ss_hot 11.97 dBm.
  - MP6 240 um (L0 0.78 nH, R 33 ohm, MN6 220 um): ss_hot 12.20 dBm, 25.62 %, against 12.38 dBm, 25.87 % at 300 um.
  - MN6 220 um with MN5 56 um: the pa figures held, but dutyloop at tt gave duty_min / duty_max 15.3 / 55.3 %
    (row duty_max at least 60; 23.2 / 62.2 % on 046f7cb).
  - MN5 130 um (to restore that range): pa at ss_cold rang (duty 22 to 72 % over cycles 40 to 90) and did not settle
    within 0.05 dB in 160 cycles (12.795 -> 12.856 dBm).
- Cause: the two corners pull the network opposite ways. At ff_hot the off drain is still at its 2.2 V peak when
  the switch turns on; a smaller L0 or R rings it down sooner. At ss_hot the stack is current-limited and its gate
  falls slowly while it carries its peak current; a smaller L0 adds to that current. The driver draws a fifth to a
  quarter of the supply power, so scaling the last stages whole costs more at ff_hot than the faster edges
  give; only the turn-off edge (MN6, the cheap device) pays at both. A faster OUT fall shifts the duty loop's
  whole range down (the loop still holds 45 % in pa); a stronger MN5 shifts it back. Why the loop's start at ss_cold rang at
  130 um (stage 4 then at fanout 2.7) and not at 100 um was not isolated.
- Fix: MN6 220 um and MN5 100 um (MP5, MP6, stages 1 to 4 unchanged), L0 0.78 nH a side, balun R 33 ohm (La, Lb 3.81
  nH, Ca, Cb 1.154 pF), Cs and Lch unchanged. `signoff sim signoff/classe_pa.toml pa --corner C --samples 0`,
  extracted core, pout / PAE / pdrv / duty p, n: tt 14.64 dBm / 30.75 % / 23.7 mW / 46.2, 45.6 %; ss_hot 12.44 /
  25.79 / 19.4 / 46.2, 45.9; ss_cold 12.85 / 29.70 / 19.3 / 46.1, 46.0; ff_hot 15.13 / 26.11 / 28.4 / 45.8, 45.2;
  ff_cold 15.57 / 29.47 / 28.1 / 45.6, 45.4. dutyloop at tt: 84.8 deg, range 22.4 to 60.9 %. Range at ff_hot
  (scratch deck of dutyloop's range part): 35.7 to 57.1 % (36.9 to 58.3 % before); dutyloop at ff_cold: 84.6 deg,
  36.2 to 58.4 % (37.4 to 59.6 % in pa_drv-duty-range-fast-corners.md; rows already open there). Burst at ff_cold: hv_vgd_max_v 1.550,
  hv_vds_max_v 1.894, lv_vmax_v 1.257, vdd_max_v 1.107, wake_ns 243.3, pout_dbm 15.77, ready_margin_ns 38.6. Not
  run: dutyloop at ss_hot, ss_cold and ff_hot, the burst at the other corners, the mismatch samples, pdn, pdnburst.
- Then in CI (clean clone of c0a9151, every bench at its corners): the figures above held; pdn 2.10 uA and pdnburst
  2.14 uA at ff_hot (1.85 and 1.90 before: the wider MN5 and MN6 leak more; row 5 uA, target 3); dutyloop's range
  35.8 to 57.1 % at ff_hot, 36.2 to 58.4 % at ff_cold; duty over the 10 tt mismatch samples 44.4 to 46.6 %.
