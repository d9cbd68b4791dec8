# pa_buf: lv header leaked 3x the power-down budget

- Failed: ioff_buf_ua = 0.45 at ff_hot with the carrier on (limit 0.15).
- Cause: a 160 um sg13_lv PMOS header leaks ~3 nA/um at ff, 1.1 V, 85 C (a single lv PMOS ~8 nA/um).
- Fix: header MPH is an sg13_hv_pmos, 600 um, L 0.4 um (~16 pA/um): ioff_buf_ua 0.03 at ff_hot.
- Update: MPH 600 -> 1800 um (VP rippled 60 mV per carrier cycle at ss_cold, pa_drv-ss-cold-duty-balance.md).
