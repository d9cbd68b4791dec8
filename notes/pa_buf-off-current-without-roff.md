# pa_buf: off current with the carrier on rose when ROFF was removed (open)

- Failed: bufstart ioff_buf_ua at ff_hot 0.70 (0.39 to 0.70 over the corners) after ROFF was removed
  (pa_drv-ss-cold-duty-balance.md); the same netlist with ROFF put back in a scratch run gives 0.14. The pdn
  bench at ff_hot gives idd_ua 1.86 (limit 5; 1.1 before the change), worst window w1.
- Cause: not found. ROFF was the only DC path from the switched rail VP to G (and through RFB to the clamped OUT)
  in power-down; a 0.5 um NMOS holding VP at VSS while off (tried) only brought it to 0.60, so VP floating is not
  the whole story.
- Not fixed: within the 5 uA limit, over the 0.3 uA the budget table gives the buffers. Next: probe which node
  carries the averaged current in the pdn windows (the header's drain junction, MP1's well, G through CC).
