# layout pa_cgbias: wiring resistance moved the VBB fast divider 4 % high

- Failed: the first drawing of the whole cell, extracted with resistance, operating point at tt with BIAS_ON and
  FC high: VBB 0.495 V against 0.474 V on the schematic (+4.4 %), VCG 1.035 V against 1.045 V. DRC and LVS were
  clean; with FC low both matched the schematic within 0.5 mV.
- Cause: the fast VBB divider (444 ohm over 364 ohm, 1.3 mA) ran through 1 um metal4 tracks and 0.4 um stubs, with
  MNBF at the row's left end and RBF2 near its right: 56 mV along nbf2, 27 mV along VBB, 21 mV along nbf1, 19 mV on
  VDD and 15 mV on VSS.
- Fix (layout/draw.tcl): MNBF and MNBC in a group of their own at the row's end, the resistor row ending above
  them; tracks 3 to 4 um wide for the dividers' and clamps' nets; stubs up to 3 um; the VSS track strapped to the
  decap's metal5 sheet every 40 um; VDD labelled at its track's middle; a TopMetal2 drop beside RF1 to the VCG
  decap. Now 0.4774 V in the operating point (+0.6 %) and 0.4764 V at the window's end against 0.4736 V (tt); what
  is left is mostly the rppd heads' contacts and the stubs between RBF1 and RBF2 (7 mV). Other corners not run.
