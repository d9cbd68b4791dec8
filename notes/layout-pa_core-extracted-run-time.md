# layout pa_core: Magic's extraction too slow for CI's pa runs

- Failed: classe_pa's pa bench at tt on Magic's capacitance-only extraction of the drawn core (`parasitics =
  "c"`, 23 s to extract): stopped unfinished after 27.6 minutes of one ngspice thread. Magic's extraction with
  resistance (`parasitics = "rc"`) took 14.1 minutes (846 s) in the `make signoff-pa-core` run and 16.0 minutes
  (960 s) as `signoff extract signoff/pa_core.toml pa_core`, before any simulation, with 30,261 resistors after
  signoff's reduction.
- Cause: Magic writes every finger as its own device: 7,000 PSP instances (2 x 2,496 CG and 2 x 240 CS fingers,
  the rest shorted dummies) against four in the schematic. Split so, each CG finger also carries the hv card's
  per-instance rgo (35 ohm) alone, 1/32 of what one 32-finger unit carries.
- Fix: layout/pa_core_pex.py (`make pex`, about 20 s with Magic's capacitance-only run) writes the core as one
  instance of m copies per column (units of 32 CG or 30 CS fingers, as drawn), on that column's nodes, with
  Magic's junction areas and capacitance and the wiring's resistance computed from the drawn geometry; classe_pa
  names it as pa_core's `extracted`, which signoff matches against the schematic.
