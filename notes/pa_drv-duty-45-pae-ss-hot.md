# pa_drv + pa_outnet: PAE at ss_hot under 25 % once the duty is 45 %

- Failed: pa at ss_hot with the duty loop (duty 45.8 / 45.7 %): pae_pct 24.69 (locked limit 25), pout 12.37 dBm,
  pdc 69.5 mW, pdrv 16.17 mW, drains peaking at 1.64 V. On main with the open-loop chain (56.9 / 56.9 %): 26.83 %,
  13.61 dBm. ss_cold also fell, 32.07 -> 28.46 % (14.2 -> 12.81 dBm); tt, ff_hot and ff_cold rose (32.58 -> 32.92,
  27.51 -> 29.51, 31.42 -> 33.74 %).
- Cause: the output network was tuned with the open-loop driver's 56 % gates (README's pa table). At 45 % the
  switches conduct for less of the period, and at ss the drains swing less: less power at about the same driver
  and bias power.
- Not fixed in pa_drv: the duty rows (43 to 47 %) and the locked PAE row cannot both hold at ss_hot with this
  network. Stage 2 x1.5 added 0.25 mW of pdrv at ss_hot (15.92 -> 16.17 mW, both drivers). Retuning pa_outnet for
  45 % (architecture rev 2) is the fix; it is not in this block.
