# model at tt: model_drive stopped at its first step ("Timestep too small" at 50 fs)

- Failed: `.ci/run` on a clean clone of d6bbbcb (its circuits and benches those of cf197f8, which passed three
  clean-clone CI runs): the model bench at tt exited 1, "Warning: singular matrix: check node
  n.xdrvn.xmpa.nsg13_lv_pmos#GP", then "doAnalyses: TRAN: Timestep too small; time = 5e-14, timestep = 6.25e-24:
  trouble with node "rfip"". Row model gave no value at tt, so fault_circuit_model could catch nothing and
  classe_pa ended SIGNOFF FAIL. The other four corners and every other bench ran.
- Rerun once by hand, model_drive.sp as it was (gear, reltol 1e-3, KLU, no shunt) with that build's cells.spice and
  header (ngspice 45, one thread): the same stop. Each of these changes alone ran to 110 ns: the sparse solver in
  place of KLU, reltol 1e-4, the carrier 10 ps later, rshunt 1e12; trap in place of gear stopped the same way.
- Cause: KLU found the matrix singular at the first step; the warning names the internal gate node of MPA in
  xdrvn (pa_drv's duty-loop OTA input, gate on VT). Which node lacks a path, and why earlier builds did not meet
  it, were not found. The netlist that the build wrote is the likely difference from the runs that passed:
  Magic's extraction of the same drawing has written different coupling-capacitor lists in two builds before. No
  earlier build was kept, so this was not compared.
- Fix: `rshunt=1e12` in bench/model_drive.sp (1 pA a volt to ground on each node; pdn, pdnoff, pdncar and ramp
  have it already). On that build's netlist the drive's figures equal the sparse solver's run (pdrv 21.22 mW,
  duty 45.343 / 45.341 %), and `signoff sim signoff/classe_pa.toml model --corner tt` on the same extraction gave
  pout_err_db 0.3264 (0.3265 in the CI of ebfd1cd).
- The shunt costs no time: model_drive at ss_hot on the same build ran 59 s with and without it (two runs side by
  side); pdrv and the duties equal to six digits, the drive's start 53.74 ns with it, 53.95 without.
