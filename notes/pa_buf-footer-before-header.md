# pa_buf: delayed power-down opened the footer first and lifted OUT over VDD

- Failed: first delayed power-down (footer gate on the delayed enable, ENB one inverter later): scratch deck at
  tt, the buffer output rose to 1.247 V and VP to 1.136 V (VDD 1.05 V) while the footer was open and the header
  still on.
- Cause: with the NMOS side cut and the carrier still on G, OUT was driven only through MP1 and the gate
  coupling, with nothing to hold it.
- Fix: the footer gate ENF is the complement of ENB (MPF/MNFI), so at power-down the header opens and MNPD
  clamps OUT first, and the footer opens last. Same deck: OUT at most 1.103 V at the turn-off, then
  -0.11 to +0.16 V while off.
- Update (R14): the footer MNF and its driver MPF/MNFI are removed. With the header off the stack has no supply,
  so the footer cut no leakage; in the fast path it only weakened MN1. At power-down the header opens and MNPD
  clamps OUT, as before. bufstart ioff_buf_ua at ff_hot 0.76 (0.70 with the footer, notes of the open buffer
  off-current item); not rerun in pdn.
