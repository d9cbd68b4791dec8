# pa_outnet: second harmonic above target

What failed: H2 at RFO is -24.5 dBc at tt, -28 to -31 dBc at ss and -18 to -19 dBc at ff_hot and ff_cold (target -33 dBc),
without mismatch.

Cause: the lumped lattice balun does not reject a common-mode signal away from f0 (La and Ca cancel only at f0),
and it loads the two drains differently at 2 f0, so the even-harmonic drain voltage reaches RFO.

What was tried (CS 0.8 mm, 5 um CG fingers): a 3.2 pF cap from CT to VSS (series trap with L0/4 at 4.8 GHz): H2 -30.5 dBc at tt (-32.7 with
Lch 1 nH) and -31.9 at ss_cold, but only -22 dBc at ff_hot, for 0.1 to 0.25 dB of output power. Not adopted in this
cut; a common-mode trap or a harmonic-rejecting balun is open work.
