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

Run: `signoff sim signoff/records/crossings.toml bufstart dutyloop --corner ... --samples 0` on a clean clone of
3b6302d (pa_drv's MN5 100 um and MN6 220 um; the same circuits as the CI run that the README names). bufloop (pa_buf
alone; since then only its deck's opening comments changed) is from the run at the duty loop's merge (013db85).

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| bufloop pm_deg (buf_pm, at least 60; 013db85) | 76.8 | 84.0 | 88.1 | 79.7 | 87.2 |
| bufstart settle_ns (buf_startup, at most 100) | 54.9 | 31.2 | 27.8 | 35.4 | 45.2 |
| bufstart duty_pct (bufstart_duty, 43 to 47) | 46.10 | 45.92 | 45.26 | 46.31 | 45.31 |
| bufstart pdrv_mw (per cell) | 11.37 | 11.23 | 10.18 | 8.87 | 12.62 |
| bufstart trise_ps / tfall_ps | 89.7 / 43.2 | 95.6 / 47.4 | 80.5 / 42.4 | 116.6 / 58.7 | 63.5 / 32.0 |
| bufstart ioff_drv_ua (per cell) | 0.040 | 0.030 | 0.561 | 0.048 | 0.023 |
| dutyloop pm_deg (dutyloop_pm, at least 60) | 84.7 | 86.5 | 85.7 | 74.9 | 89.7 |
| dutyloop duty_min_pct (dutyloop_min, at most 30) | 0 | 0 | 30.6 | 0 | 35.9 |
| dutyloop duty_max_pct (dutyloop_max, at least 60) | 63.5 | 62.5 | 59.0 | 100 | 58.2 |

Missed: the duty loop's range at x_ff_hot_1v0 (30.6 % and 59.0 %) and x_ff_wcs (35.9 % and 58.2 %), as at the fast
corners themselves (pending rows dutyloop_min and dutyloop_max, notes/pa_drv-duty-floor-sizing.md). A 0 % at the
duty-down end means the chain stops there (the loop leaves that state by its sign). The settled duty, the phase
margins and the start-up hold at every crossing.

The row chain_ss_cold_0v9 (0.90 V) ran at each crossing too, since `--corner` replaces a row's corners: the chain
stopped at the three ss crossings (ngspice's exit 1 from the deck's check that the driver output toggles) and
passed at the two ff ones (45.54 and 45.93 %); at its own corner it is pending (notes/pa_drv-ss-cold-0v9.md).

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

Run: `signoff sim signoff/records/crossings.toml pa --corner ... --samples 0` on the same clone of 3b6302d.

| Figure (row) | x_ss_cold_1v1 | x_ss_hot_1v1 | x_ff_hot_1v0 | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| pout_dbm (pout, at least 12) | 15.25 | 14.67 | 13.89 | 12.27 | 16.20 |
| pae_pct (pae, at least 25) | 33.94 | 29.58 | 26.58 | 25.60 | 32.53 |
| pdc_mw | 98.38 | 98.81 | 91.90 | 65.52 | 127.8 |
| pdrv_mw | 24.98 | 24.72 | 22.68 | 19.37 | 27.98 |
| duty_pct_p / duty_pct_n (duty_p, duty_n: 43 to 47) | 46.11 / 45.80 | 46.48 / 45.52 | 45.97 / 45.30 | 46.18 / 46.16 | 45.85 / 45.01 |
| vd_on_v (vd_on, at most 0.3) | 1.591 | 1.657 | 1.715 | 1.378 | 1.917 |
| vbb_ripple_mv (vbb_ripple, at most 20) | 105.9 | 103.4 | 102.5 | 79.9 | 131.0 |

pout and PAE hold at every crossing; the lowest is x_ss_bcs (ss, 1.0 V, 85 C with best-case passives), 12.27 dBm
and 25.60 %, under ss_hot itself (12.44 dBm, 25.79 %). Before the network and last-stage retune (60a78ff) it gave
11.68 dBm and 24.54 %. Missed: vd_on and vbb_ripple at every crossing, as at every corner (pending).

## Not run at the crossings

- burst, pdn and pdnburst (20 to 40 minutes a run): their rows are judged at the corners only.
- pa_seq: its logic is judged on the stock Liberty's slow and fast corners by the flow (not built yet).
