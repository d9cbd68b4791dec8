# model: the quasi-static stack reads 0.7 to 0.9 dB high at the slow corners

- Failed: the first model (switch as I(Vds, Vg) at DC, off-state drain capacitance C(Vds) = Im(Y)/w at f0) gave
  15.52 dBm and 40.6 % PAE at tt against 14.64 dBm and 30.7 % on the transistors (the pa deck in the model bench).
- Cause 1: Im(Y)/w keeps the drain's capacitance and drops its loss. The off-state drain at f0 is about 1.1 to
  1.3 ohm in series with its capacitance (drain wiring, the p-well's spreading resistance, the cascode's channel
  below 0.5 V), about 5 mW a side at a 1.5 V swing.
- Fix 1: the drain as Z = Rs + 1/(j w C(Vds)), both from the same .ac points, Rs taken at Vds = VDD (model_switch).
  `signoff sim signoff/classe_pa.toml model --samples 0`: pout_err_db 0.31 (tt), 0.90 (ss_hot), 0.74 (ss_cold),
  0.21 (ff_hot), 0.10 (ff_cold); the model is high at every corner.
- Cause 2, seen at ss_hot: the stack driven with the pa run's own gate and drain waveforms (a scratch deck, the
  extracted core and pa_cgbias, PWL sources from pa.raw) draws 24.0 mA mean and 64 mA at f0; the model's tables on
  the same waveforms give 26.0 and 44 mA. After each turn-off the transistors keep drawing 77 to 86 mA for a
  quarter period (the cascode node charging through the CG device) where the model gives 60 to 75 mA, and at
  turn-on the current lags the gate by about a tenth of a period. Neither is in a DC table.
- Tried: the current of each side at fixed drain levels (-0.3 to 3.0 V, 3 cycles each) under the real drive, as a
  table against phase and drain voltage (a staircase after model_drive's run). ss_hot: 11.81 dBm, 0.64 dB under the
  transistors: below 0.5 V C(Vds) holds the cascode node's capacitance too, so its charge counts twice. Not kept.
- Not built: the stack as two devices with the cascode node between them (CS I(Vm, Vg), CG I(Vd, Vm), C(Vm), the
  drain's C with the node held). Its bench must force the extracted core's cascode pieces (sp__cs*, sp__cg*).
