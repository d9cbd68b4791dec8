# layout pa_core: the VSS return carried most of the stack's resistance

- Failed: extracted stack on-resistance 2.13 ohm at tt against 1.03 ohm on the schematic (bench core_ron).
- Cause: an operating-point split put 0.8 ohm in the VSS return (a thin band fed from one corner), against 0.10 ohm
  in the drain and 0.12 ohm in the cascode wiring.
- Fix: the VSS band 12 um tall, the port labels at the buses' middles, column-wide metal3 pads over the CS straps:
  1.37 ohm at tt, 1.08 to 1.82 ohm over the corners (12.5 mm CG, 125 instances a side; not rerun at 78).
