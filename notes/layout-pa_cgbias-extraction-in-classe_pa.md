# pa_cgbias in classe_pa: Magic's 437 fingers made every transistor bench three times as long

- Failed: CI on 56e89e1 did not finish within its 7,200 s. With pa_cgbias from Magic's rc extraction, one pa run
  took 11.5 minutes at tt (one of eight jobs), the bursts passed 50 minutes, and pdn ran over 40 minutes.
- Cause: Magic extracts each finger of pa_cgbias's switches as its own device: 382 sg13_hv_pmos, 69 sg13_lv_nmos and
  44 sg13_lv_pmos instances, each a PSP model that ngspice evaluates at every time point, against 16 MOS instances
  in the schematic (each with ng fingers). The drawn core (16 instances, layout/pa_core_pex.py) was not the cost.
  pa at tt, one of eight jobs: rc 691 s, "c" 609 s, the same capacitance with the fingers merged 196 s.
- Fix: `make pex` extracts pa_cgbias with capacitance only (layout/extract_c.tcl) and layout/merge_fingers.py writes
  each device's fingers on the same nets as one instance (w and junction areas summed, ng their count); classe_pa
  simulates that netlist (`extracted`). Magic's "c" left 18 pieces of metal with capacitance and no connection (the
  rppd bars' own pieces): ngspice then found no operating point, fell back to a transient start that ignored the
  .ic of the duty loop, and the pa bench came up with the loop wound up and did not settle in 160 cycles. Their
  capacitors are dropped (a few fF each); the operating point then converges and pa settles.
- Left out, and what it moves: the bias cell's wiring resistance. With Magic's rc extraction the VBB port rippled
  80 to 139 mV peak-to-peak in pa; with this netlist 3 to 7 mV, so the decap array's metal feed is what held the
  port ripple up. Inside the CG well the ripple is 74 to 125 mV either way (row vbb_ripple, pending). pa at the slow
  corners moved with it: ss_hot 11.61 -> 11.85 dBm, ss_cold 11.75 -> 12.13 dBm, PAE ss_hot 23.95 -> 24.80 %
  (rc in CI on 56e89e1 at reltol 1e-4, merged "c" at 1e-3 by hand in a scratch clone). pa_cgbias's own
  configuration (signoff/pa_cgbias.toml) keeps the rc extraction for its VCG and VBB ratios.
- Measured again on the retuned design (3b6302d, pa_outnet L0 0.78 nH, pa_drv MN6 220 um), pa with pa_cgbias from
  Magic's rc extraction (a scratch configuration, `signoff sim ... pa --corner ss_hot,ss_cold --samples 0`, outside
  CI): ss_hot 12.215 dBm and PAE 24.91 %, ss_cold 12.497 dBm and 28.18 %, against 12.44 dBm, 25.79 % and 12.85 dBm,
  29.70 % with the merged netlist that CI judges. VBB inside the well ripples 117 and 135 mV (77 and 78 mV merged).
  So PAE at ss_hot meets its row only without the bias cell's wiring resistance: the decap array's metal feed to VBB
  is worth about 0.9 points there. Left: put that feed's resistance into the merged netlist (or decouple VBB inside
  the core's ring, R23) and judge the row again.

