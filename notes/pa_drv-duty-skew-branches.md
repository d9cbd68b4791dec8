# pa_drv: duty skew by parallel branches on stage 2 had too little range

- Failed: stage 2 as a plain inverter with two skew branches beside it (an S1-driven device in series with a
  VC-driven one, pull-up and pull-down). With a base strong enough to drive stage 3 at ss_cold (16/7 um, branches
  16/7 or 24/10 um) the switch-gate duty at tt moved only from 59 to 46 % over VC 0 to VDD; with a weak base
  (6/3 um, branches 12/6 um) it moved from 71 to 37 %, but at ss_cold with VC mid-range the base alone drove
  stage 3 and the chain lost pulses. Scratch decks: pa_buf, the chain and one 1.2 mm switch, VC forced.
- Cause: the branches add current to an edge that is already fast, so they move it little; and with one VC both
  branches sit near their threshold at mid-range (0.49 / 0.44 V at ss_cold), leaving the base alone. The
  branches also doubled the load on S1.
- Fix: stage 2 current-starved in series: MPS (gate VC) and MNS (gate VCN = VC plus the |Vgs| of a PMOS follower,
  which tracks the NMOS threshold) feed the input devices' sources, each with an always-on floor device in
  parallel (MPF, MNF), so the stage toggles at any VC and S1 sees only the input devices. dutyloop at tt: 28 to
  60 % at the two ends of VC (see pa_drv-duty-floor-sizing.md for the floors).
