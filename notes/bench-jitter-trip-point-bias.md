# jitter: the first ways of holding a driver stage at its trip point gave no operating point or a wrong one

- Failed: a DC servo (an integrator on 1 F setting a current into the stage's input) and then a low-passed
  high-gain servo: no operating point at tt. Then a current into the stage's input found by .dc sweeps: at tt stage 3
  settled at 0.454 V, not 0.525 V, and at ss_cold stage 1's operating point fell back to a transient one and landed at
  0.999 V. With the inputs so held, stage 3's output noise read 208 mV rms and the estimate 13 ps.
- Cause: the current fights the stage before (about 0.1 V of output per uA against 0.9 mA at stage 3), finer than
  the simulator's tolerance; pa_drv's duty loop is a DC servo on the switch gate through stage 2 and fights any held
  input; the held input's node, fed by a current, is as high an impedance as the stage before in saturation, so that
  stage's noise reached the output amplified. At ff_hot, stage 4's noise (1.5 mV) held a peak near 140 MHz: the
  crowbar current of the stages after it, all held near their trip point, through the bond wire.
- Fix (bench/jitter.sp): a source switched onto the stage's input through 1 mohm (1 Tohm off) holds it at the
  voltage found by two .dc sweeps, and at AC; the duty loop's control held at its value from the transient; the
  supply held at AC while the noise is taken. Stage 4 at ff_hot then reads 0.42 mV, the estimate 84 fs (tt 88 fs).
