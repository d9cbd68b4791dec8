# layout pa_core: the cascode nodes were split per column

- Failed: the first LVS of the drawn core: SP and SN were each several nets, one a column.
- Cause: each column's CS drains and CG sources met on metal3/metal4 inside the column, with nothing across the
  side.
- Fix: metal5 lines join each side's columns (layout/draw.tcl); LVS matches.
