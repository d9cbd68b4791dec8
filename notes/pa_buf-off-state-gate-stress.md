# pa_buf: carrier on the clamped gate over-stressed the inverter PMOS in power-down

- Failed: in power-down G sits at VSS and still carries the carrier, -0.21 to +0.23 V at ff_hot; MP1's
  gate-to-bulk (bulk at VDD = 1.1 V) reached 1.31 V, over the 1.3 V lv limit.
- Cause: the AC-coupled node is only held at DC; CC (~110 ohm at 2.4 GHz) passes the carrier.
- Fix: MNCL, a 50 um NMOS from G to VSS on ENB (~15 ohm): the carrier at G is -0.075 to +0.079 V
  at ff_hot, gate-to-bulk 1.18 V. When enabled it is off and adds ~40 fF to G (CC is 600 fF).
- Superseded: MNCL was removed when MP1's bulk moved to VP (pa_buf-mp1-gate-bulk-at-power-down.md); with the well
  on VP the carrier on G no longer meets VDD across gate-bulk in power-down.
