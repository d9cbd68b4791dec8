# pa_drv: wider NOR PMOS coupled HOFF into ENC at re-enable

- Failed: burst at ff_hot after MPH went to 6000 um with the NOR scaled (MND1 4 -> 12 um, MPD1/MPD2 4 -> 8 um):
  lv_vmax_v 1.3249 V, xdrvn.xmp1e S1 to ENC at 882 ns (re-enable): ENC dipped to -0.12 V as HOFF fell while S1,
  kicked by the carrier on the disabled NAND, sat 0.15 V over VDD.
- Cause: MPD2's gate is ENC and its drain HOFF; doubling it doubled the Cgd that couples HOFF's fall into ENC,
  which only the weak MNC (0.5 um, L 1 um) holds.
- Fix: MPD1/MPD2 back to 4 um (they only turn MPH off, speed not needed); MND1 stays 12 um for the 6 pF gate.
  Burst ff_hot: lv_vmax_v 1.299 V (now set by xdrvp.xmn1i), vdd_max_v 1.124 V: within the 1.3 V limit by 1 mV,
  over the 1.2 V design target; ff_cold not run.
