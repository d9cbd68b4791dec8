# pa_core: PAE short of the 30 % worst-corner target at ss_hot and ff_hot (open)

- Failed: pa bench, schematic, real driver at 56 to 57 % duty: PAE 26.8 % at ss_hot and 27.5 % at ff_hot against
  the 30 % target (tt 32.6 %, ss_cold 32.1 %, ff_cold 31.4 %); the locked 25 % row holds at every corner.
- Cause: most of the loss is in the switch. Scratch deck of the core and network with the real gate waveform:
  ss_hot 69 mW into the drains, 38 mW of it lost in the stack, 23 mW out, 8 mW in the network; ff_hot 139, 71,
  45 and 23 mW. The stack is current-limited (the drain never falls below 0.11 to 0.23 V while on), it turns on
  at 1.5 V (ss_hot) to 2.4 V (ff_hot), and the 70 to 110 ps gate edges overlap its current at turn-off; the
  drivers take another 15.6 / 22.8 mW. Neither more hv width (more drain C) nor a wider CS (more gate charge,
  slower edges) gained at the worst corner, and zero-voltage turn-on by the network cost more than it saved
  (pa_outnet-zero-voltage-turn-on.md).
- Next, outside this block: the duty loop together with a last driver stage scaled to this gate (scratch deck,
  50 ps edges at 45 %: ss_hot 30.2 %, its extra driver power left out; pa_core-duty-and-edges.md), then VCG above
  VDD (the plan's next lever).
