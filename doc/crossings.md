# Crossings

The five corners of the limits pair slow silicon with low supply and worst-case passives, and fast silicon with high
supply and best-case passives. The crossings below break those pairs. Each block's shortest bench ran once at each,
outside CI, by `make crossings` (configurations `signoff/records/crossings*.toml`, which add these corners to the
project's configurations; `signoff sim ... --samples 0`). The rows are the project's own and the locked rows of the
same benches; nothing here gates CI.

| Crossing | Process | VDD | Temperature | Passives (res, cap) |
|---|---|---|---|---|
| x_ss_cold_1v1 | ss | 1.1 V | -40 C | wcs |
| x_ss_hot_1v1 | ss | 1.1 V | 85 C | wcs |
| x_ff_hot_1v0 | ff | 1.0 V | 85 C | bcs |
| x_ss_bcs | ss | 1.0 V | 85 C | bcs |
| x_ff_wcs | ff | 1.1 V | -40 C | wcs |

## pa_buf and pa_drv (schematic)

Run: `signoff sim signoff/records/crossings.toml bufloop bufstart dutyloop --corner ... --samples 0` on main at
the duty loop's merge (013db85 and the deck edits after it, which changed comments only).

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| bufloop pm_deg (buf_pm, at least 60) | 76.8 | 84.0 | 88.1 | 79.7 | 87.2 |
| bufstart settle_ns (buf_startup, at most 100) | 54.5 | 30.8 | 39.4 | 35.8 | 43.6 |
| bufstart duty_pct (bufstart_duty, 43 to 47) | 45.87 | 45.49 | 44.64 | 45.99 | 44.90 |
| bufstart pdrv_mw (per cell) | 10.21 | 10.08 | 9.16 | 7.89 | 11.40 |
| bufstart trise_ps / tfall_ps | 89.3 / 71.6 | 95.3 / 78.4 | 81.6 / 71.0 | 112.7 / 95.6 | 64.4 / 54.5 |
| bufstart ioff_drv_ua (per cell) | 0.040 | 0.026 | 0.452 | 0.045 | 0.016 |
| dutyloop pm_deg (dutyloop_pm, at least 60) | 82.4 | 84.0 | 82.8 | 73.2 | 89.1 |
| dutyloop duty_min_pct (dutyloop_min, at most 30) | 0 | 0 | 31.7 | 0 | 37.0 |
| dutyloop duty_max_pct (dutyloop_max, at least 60) | 64.9 | 64.0 | 60.3 | 85.0 | 59.4 |

Missed: the duty loop's range at x_ff_hot_1v0 (31.7 % at the duty-down end) and x_ff_wcs (37.0 % and 59.4 %), as at
the fast corners themselves (pending rows dutyloop_min and dutyloop_max, notes/pa_drv-duty-floor-sizing.md). A 0 %
at the duty-down end means the chain stops there (the loop leaves that state by its sign). The settled duty, the
phase margins and the start-up hold at every crossing.

The row chain_ss_cold_0v9 (0.90 V) ran at each crossing too, since `--corner` replaces a row's corners: the chain
stopped at the three ss crossings (the deck: "the driver output toggled N times only") and passed at the two ff ones (44.86
and 45.51 %); at its own corner it is pending (notes/pa_drv-ss-cold-0v9.md).

## pa_cgbias (extracted, Magic rc)

Run: `signoff sim signoff/records/crossings_cgbias.toml vcg --corner ...`.

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| vcg_ratio (at least 0.97) | 0.99487 | 0.99488 | 0.99477 | 0.99470 | 0.99495 |
| vbb_ratio (0.42 to 0.48) | 0.45044 | 0.45037 | 0.44994 | 0.44826 | 0.45187 |

## pa_core (schematic)

Run: `signoff sim signoff/records/crossings_core.toml ron --schematic --corner ...` (the drawn core's Magic
extraction with resistance takes about 14 minutes; the five corners' extracted figures are in the README).

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| ron_ohm (ron, at most 2.0) | 1.073 | 1.536 | 1.450 | 1.877 | 0.886 |

## The whole chain, pa (extracted pa_core and pa_cgbias, the rest schematics)

Run: `signoff sim signoff/records/crossings.toml pa --corner ... --samples 0` on a clean clone of 60a78ff (pa_cgbias
with its fingers merged, pa at reltol 1e-3), before the network and last-stage retune of c0a9151, which
was not run at the crossings.

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| pout_dbm (pout, at least 12) | 14.75 | 14.21 | 13.50 | 11.68 | 15.85 |
| pae_pct (pae, at least 25) | 32.73 | 28.50 | 25.19 | 24.54 | 31.08 |
| pdc_mw | 90.94 | 92.28 | 88.64 | 59.69 | 123.4 |
| pdrv_mw | 22.55 | 22.28 | 20.53 | 17.24 | 25.56 |
| duty_pct_p / duty_pct_n (duty_p, duty_n: 43 to 47) | 45.76 / 45.59 | 45.83 / 45.25 | 45.03 / 44.65 | 45.60 / 45.58 | 45.20 / 44.57 |
| vd_on_v (vd_on, at most 0.3) | 1.640 | 1.700 | 1.769 | 1.433 | 1.976 |
| vbb_ripple_mv (vbb_ripple, at most 20) | 101.8 | 99.3 | 97.9 | 77.4 | 126.3 |

Missed: pout and PAE at x_ss_bcs (ss, 1.0 V, 85 C with best-case passives), 11.68 dBm and 24.54 %, a little under
ss_hot itself (11.85 dBm, 24.80 %), as the rows pout and pae are at ss_hot (pending); vd_on and vbb_ripple at every
crossing, as at every corner (pending). The duty holds at every crossing.

## Not run at the crossings

- burst, pdn and pdnburst (20 to 40 minutes a run): their rows are judged at the corners only.
- pa_seq: its logic is judged on the stock Liberty's slow and fast corners by the flow (not built yet).
