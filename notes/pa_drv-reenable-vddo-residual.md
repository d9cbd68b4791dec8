# pa_drv: re-enable started the switch in one step from a charged soft rail

- Failed: whole-circuit burst at ff_hot with the first two-rail soft start: the first start was smooth
  (vdd_int 1.075 to 1.108 V) but at the re-enable vdd_int fell to 0.939 V and rose to 1.259 V (vdd_max_v 1.2595).
- Cause: after the soft stop VDDO was left floating at ~0.7 V on its 25 pF (nothing drew it down once the last
  stage stopped), so at the next start the switch gate swung 0.7 V from the first cycle.
- Fix: MNDO (8 um lv NMOS) empties VDDO whenever the chain is off (gate HOFF, high only after ENC has
  fallen and while EN is low). Scratch deck at ff_hot with a stop and a re-start: VDDO at 0 V before the
  re-start, vdd_int 1.072 to 1.117 V over both starts and stops.
