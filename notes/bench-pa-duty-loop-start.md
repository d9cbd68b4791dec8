# pa bench: the duty loop started railed and the run did not settle

- Failed: with the duty loop merged, the pa bench does not settle in its 160 cycles (the first cut's record). The
  chain is static at the operating point, so VF sits at 0 or at VDDO/2 and the OTA holds VC at a rail.
- Tried: an `.ic` on VF alone at 0.2135 VDD (the tap then). At the operating point VDDO is 1.018 V, not 1.05 V,
  so VF sat 6 mV over VT and the two-stage OTA still put VC at 0.986 V. `signoff sim signoff/classe_pa.toml pa
  --corner tt`: "not settled: pout 14.821 -> 15.052 dBm"; switch-gate duty per 10 cycles 10, 1, 20, 38 ... 44.8 %
  (p) and 85, 41, 34, 28 ... 43.3 % (n).
- Cause: the bench starts from a state the product never has. In the product VC is held at VPRE (VDD/3) through
  FAST and released once VDDO is up (R21), with VF near its tap.
- Fix: the bench starts from that released state, an `.ic` on VF at the tap (0.2135 VDD then, 0.2156 VDD since
  the tap moved) and on VC (VDD/3) of each driver, and nothing else. tt then settled (first-cut stage 2: duty
  45.4 / 44.5 %, pout 15.19 dBm, PAE 32.9 %).
