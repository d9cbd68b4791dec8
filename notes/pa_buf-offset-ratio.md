# pa_buf: duty offset resistor far too strong

- Failed: with ROFF equal to RFB the buffer output sat at 0.64 to 1.04 V and the driver never toggled.
- Cause: the self-bias forces mean(OUT) - VG = (VG - Vrail) RFB/ROFF; with a ratio of 1 the mean is pushed
  half a supply away from the trip point, outside what the +/-0.22 V carrier can reach.
- Fix: ROFF 10x RFB (rppd 0.5 x 300 um against 0.5 x 30 um), to the switched rail VP so that no DC path
  is left in power-down. See pa_buf-duty-not-45.md for what the offset can and cannot do.
- Superseded: ROFF removed altogether (pa_drv-ss-cold-duty-balance.md).
