# pa_buf: first cut could not drive the driver

- Failed: with a 2/4 um inverter (header/footer 4/8 um) the buffer output swung only 0.34 to 0.84 V at tt
  and the driver never toggled (bench bufstart, "the driver output toggled 0 times").
- Cause: the carrier at G is only +/-0.22 V around the trip point, so the devices have little overdrive;
  the first driver stage (then a NOR, ~30 fF plus wire) was too heavy for them.
- Fix: inverter 24/72 um (P/N 3), header/footer 600 um hv / 60 um; driver first stage a NAND of
  ~33 fF input. Buffer power is 0.32 mW at tt, 0.61 mW at ff_hot (limit 1 mW).
