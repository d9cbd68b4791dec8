# Whole circuit: supply overshoot when the drivers started and stopped

What failed: the first whole-circuit bursts (sequencer co-simulated) gave lv_vmax_v = 1.30 V at tt and 1.38 V at
ff_hot, over the 1.3 V row stress_lv. The internal supply (after the 0.5 nH bond wire, 516 pF of decap in
pa_outnet) dipped to 0.87 V and rang up to 1.20 V within 2 ns of drv_en rising at tt (1.24 V at ff_hot), and
overshot again when EN fell; the worst device was the input buffer's PMOS (gate against bulk) at power-down.

Cause: the stack current (about 100 mA at tt, 130 mA at ff) started and stopped in one carrier cycle. The bond wire
and the decap ring at about 300 MHz with a characteristic impedance near 1 ohm, so a step of 0.1 A moves the
supply by about 0.1 V, on top of the carrier coupled into the buffer's gate at power-down. An ideal L-C check
showed that a 10 ns ramp of the same current cuts the overshoot from about 70 mV to 5 mV with the same decap.

Fix: soft start and stop in pa_drv (its last stage runs from a rail that a Miller-ramped hv header brings up and
down in 10 to 20 ns; the chain stops only after that rail is down), and in pa_buf MP1's bulk on its switched
source with a delayed power-down (notes/pa_drv-*.md, notes/pa_buf-*.md). Result in the signoff run: vdd_max_v
1.06 V at tt, 1.12 V at ff_hot and ff_cold; lv_vmax_v 1.295 and 1.297 V at ff_hot and ff_cold: met, with 3 to
5 mV of margin only (the 1.2 V design target is not met).
