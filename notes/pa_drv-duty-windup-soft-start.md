# pa_drv: duty loop wound up during the soft start

- Failed: loop released with the chain enable ENC: while VDDO ramped (about 20 ns at tt, 50 ns at ss_cold) VF
  stayed 50 to 90 mV below VT, VC ran to about 0.05 V, and at the end of the ramp the switch-gate duty was 65 to
  70 % (R21's case: both gates on together while the drains ring up), settling 20 to 30 ns later (scratch
  bufstart decks at tt and ss_cold, 130 ns).
- Cause: below VDDO ~0.45 V the last stage's PMOS cannot lift OUT, so OUT averages near 0 whatever the duty;
  the tap, taken from VDDO, follows the ramp and so asks for a duty the chain cannot show yet.
- Fix: VC held at VPRE (VDD/3 from PON) until VDDO passes ~0.65 V (MPV/MNV, a skewed inverter on VDDO, and VUP);
  the OTA's bias switches on VUP too. CT 13x13 um so VT follows the ramp a little behind VF. Same decks: tt 47.9 %
  in the 5 ns after the release, 45.9 % 10 ns later, no excursion above 48 %; ss_cold settled in 20 ns after the
  release.
