# pa_drv: NAND enabled on an unpowered rail kicked S1 below VSS

- Failed: same ff_hot / ff_cold bursts: lv_vmax_v 1.341 / 1.355 V set by xdrvp.xmp1i, S1 against its bulk (VDD)
  at the first start (~200 ns), with S1 near -0.24 V.
- Cause: MPH (stages 1 to 5) was switched by the complement of ENC, so the NAND was enabled a few ns before VDDV
  came up from 0.07 V; with its PMOS side unpowered, S1 was held only by the NMOS pair while IN (full swing
  from pa_buf) coupled through the gate-drain capacitance.
- Fix: MPH's gate HOFF = NOR(EN, ENC): MPH turns on within ~1 ns of EN rising, before the chain enable, and
  stays on through the soft stop until ENC falls. The enable inverter's NMOS MNC was also made weaker
  (0.5 um, L 1 um) so ENC falls only once VDDO is down at ff_hot as well.
