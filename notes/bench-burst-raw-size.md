# burst: without interpolation the raw file grew to 2.1 GB a corner

- Failed: burst at tt with `.options interp` removed (so that stress is taken on the simulator's own points): 591
  vectors x 439,470 points, 2.08 GB written and read back by the post script, five corners side by side in CI.
- Cause: the kit's PSP cards add internal nodes to every device, and ngspice saves them all; the stress figures
  need only the 76 terminal nodes.
- Fix: `make` writes build/burst_save.spice (tools/savelist.py: every MOS terminal node of the deck and the post
  script's vectors, 78 in all); the deck includes it. A device the reader does not understand stops the build.
