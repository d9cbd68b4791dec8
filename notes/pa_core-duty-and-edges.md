# pa_core: 45 % switch-gate duty on the present driver edges loses power at ss_hot

- Failed: the plan's 45 % duty (R13) was tried on the new core (7.5 mm CG at VBB 0.45 VDD, 1.2 mm CS, network
  below) before the duty loop exists, in a scratch deck of the core and network alone whose switch gates replay
  one settled period of the real driver's gate waveform; re-timed to 45 % it keeps the driver's own edges
  (70 to 110 ps 10-90 % on the 1.2 mm gate). With 6.7 mm CG (L0 1.18 nH, R 23.5 ohm) ss_hot fell from 13.61 dBm,
  27.3 % PAE at 57 % to 11.68 dBm, 23.4 %; 16 networks (CG 6.7 to 12.5 mm, R 12 to 26 ohm) at 45 % gave at most
  12.3 dBm and 24.7 % at ss_hot. tt and ff_hot moved by less than 2 points either way.
- Cause: at ss_hot the gate needs most of a 45 % pulse to reach VDD (112 ps rise on 1.0 V), so the CS is fully on
  for a short part of the period, and the stack is current-limited (the drain never falls below 0.25 V while on):
  a shorter pulse carries less charge per cycle, not a cleaner switch.
- Fix (not in this block): the duty loop has to come with the driver's last stage scaled to the 1.8 pC an edge
  of this gate (1.5 pC ss_hot, 2.1 pC ff_hot). The same deck with 50 ps trapezoid gates (driver power held at the
  real chain's, so its cost is left out) gave at 45 %: tt 16.06 dBm, 35.6 %; ss_hot 14.20 dBm, 30.2 %; at 57 %:
  tt 16.65 dBm, 32.0 %; ss_hot 14.68 dBm, 27.1 %. The reported figures of this core are with the real chain at
  55 to 57 %.
- The scratch deck matched the pa bench within 0.1 dB and 0.3 points of PAE where both were run (tt, 8.6 mm CG,
  first-cut network: 15.41 dBm, 30.0 % against 15.40 dBm, 29.9 %; ss_hot, 6.7 mm: 13.61 dBm, 27.3 % against
  13.56 dBm, 27.0 %). It is not committed.
