# layout pa_core: wide metal5 beside other nets broke M5.f

- Failed: Magic DRC on the first drawing with metal5 over the VSS and cascode metal4 columns: 28 errors of M5.f
  (metal5 over 10 um wide, run over 10 um, needs 0.6 um to an unrelated metal5), at the cascode metal5 0.4 um
  above the SN line and the VSS and cascode metal5 0.35 um beside the gate column.
- Cause: the new metal5 is 11 to 12.4 um wide; the narrow-metal spacing (0.21 um) was used.
- Fix: 0.6 um or more to the gate column (metal5 from the column's middle +-2.1 um) and 0.65 um above the SN line
  (layout/draw.tcl); Magic DRC clean, signoff's DRC and LVS pass.
