# pa_drv: lv chain leaked 3.5x the power-down budget

- Failed: ioff_drv_ua = 1.77 at ff_hot (limit 0.5).
- Cause: with OUT low the last-stage PMOS (hundreds of um) is off with the full supply across it; lv PMOS
  leak ~8 nA/um at ff, 1.1 V, 85 C; no lv header can be both wide enough and tight enough.
- Fix: the chain runs from VDDV behind an sg13_hv_pmos header (7000 um, L 0.4 um, ~16 pA/um), with
  ~25 pF of cap_cmim on VDDV for the edge charge and a 2 um keeper NMOS holding OUT low while VDDV is down
  (R8). ioff_drv_ua 0.11 at ff_hot. The header drops ~20 mV at tt (VDDV 1.03 V).
- Update (soft start, pa_drv-soft-start-whole-rail.md): the 7000 um header is now two hv headers, MPO 5000 um
  (last stage, soft rail VDDO) and MPH 2000 um (stages 1 to 5, VDDV), the same hv width in all; bufstart
  ioff_drv_ua 0.154 at ff_hot (limit 0.5).
- Update: MPH 2000 -> 6000 um (its drop at ss_cold lost pulses, pa_drv-ss-cold-duty-balance.md): hv width 11000 um;
  bufstart ioff_drv_ua 0.23 at ff_hot.
- Update (R14): MPH removed, stages 1 to 5 run from VDD itself and are parked by the NAND; only MPO (5000 um)
  remains. The front's leakage is now budgeted by width (pa_drv-front-leakage-without-header.md): bufstart
  ioff_drv_ua 0.48 at ff_hot.
