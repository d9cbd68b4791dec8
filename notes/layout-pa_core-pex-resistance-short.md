# layout pa_core: the computed wiring resistance, first cut, short of Magic's

- Failed: layout/pa_core_pex.py's first netlist (metal straps, columns, buses and vias only) gave ron 1.412 ohm
  at tt, P side, against 1.568 from Magic's rc extraction (core_ron's deck run on each netlist with ngspice):
  0.144 ohm of wiring against 0.300.
- Cause: each finger's own stripe was left out: its diffusion contacts (17 ohm a cut, 14 cuts on a 5 um CS
  finger), the metal1 over them and its via1 cuts (9 ohm each, 5 on a CS finger): about 3.4 ohm a CS stripe, 0.03
  ohm a side for each of the CS drain and source.
- Fix: the stripes added for every unit (CS and CG): 1.475 ohm, 0.207 of wiring, 69 % of Magic's. The rest is in
  the cascode columns between the CS drains and the CG sources (1.6 mV here against 2.6 mV in Magic's at 20 mA);
  VSS (2.0 against 2.2 mV) and the drain (0.9 against 1.0 mV) agree. Not found yet; pa on this netlist may read
  up to about 0.1 ohm of stack resistance light.
