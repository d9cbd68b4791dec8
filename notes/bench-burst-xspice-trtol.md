# burst: run seven times finer than the other benches (XSPICE's trtol)

- Failed: CI's five bursts took 22 to 28 minutes each and set CI's length with pdnburst (60 minutes in all, over
  its 30). The burst at tt alone on a loaded machine (`signoff sim signoff/classe_pa.toml burst --corner tt
  --samples 0`, 18:33 to 19:05 UTC) took 32 minutes.
- Cause: the run log says "Reducing trtol to 1 for xspice 'A' devices". ngspice lowers the truncation-error
  tolerance from 7 to 1 wherever a deck has an XSPICE 'A' device (the bridges and d_cosim of the sequencer), and
  a `.options trtol` does not override it; the control variable `xtrtol` does. Every other bench (pa, pdn,
  bufstart, dutyloop) runs at 7.
- Fix: `set xtrtol=7` in bench/burst.sp's control block (and the wake deck's). The same deck at tt, run by hand in
  the run folder beside the trtol-1 run: 230,840 time points and 679,036 transient iterations, 11.8 minutes on the
  same loaded machine. Figures, xtrtol 7 against 1: wake 250 / 250 ns, pout 14.777 / 14.779 dBm, READY 282.0 /
  282.0 ns, duty at READY 46.22 / 46.24 %, vdd_min 1.0350 / 1.0350 V, hv_vgd 1.2513 / 1.2529 V, hv_vds 1.6925 /
  1.6948 V, hv_vdb 1.7839 / 1.7855 V, lv 1.2077 / 1.2077 V. The stress peaks, read on the simulator's time points,
  come out at most 2.3 mV lower, against rows 1.4 to 1.9 V away.
- Also: the output is within 0.03 dB of its final power 260 ns after EN at tt (0.007 dB between 350 and 450 ns),
  so the first enable now ends 450 ns after EN instead of 600 ns, and the re-enable's tail is 350 ns.
- Tried and not taken: a clipped-sine carrier with the same 30 ps edges (no source breakpoints) and a 10 ps step
  bound cut the pa bench's iterations by 15 % only, and the burst's less than xtrtol did; the carrier stays the
  trapezoid the interface names.
- In CI (clean clone of 382b351, eight runs side by side): the five bursts took at most 12.7 minutes each, 59.5
  in all (115.4 in the CI of 478207e).
