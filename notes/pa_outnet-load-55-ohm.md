# pa_outnet: the 55 ohm Class-E load gave 11.5 to 12 dBm

What failed: the balun sized for the architecture's per-side load, R = 55 ohm (La, Lb 4.92 nH, Ca, Cb 0.894 pF),
gave 11.5 to 12.1 dBm at tt over L0 1.0 to 4.4 nH and Cs 3 to 6 pF, at 40 % drain efficiency or less.

Cause: R = 55 ohm assumes the ideal finite-feed Class-E swing (P = 1.365 VDD^2 / R per side). The current-limited
CG device (see pa_core-ss-power-shortfall.md) swings the drains to about 2 V peak, not 3.5 VDD, so a lower R takes
more power from the same swing.

Fix: R = 32 ohm (La, Lb 3.75 nH, Ca, Cb 1.17 pF by the specification's balun equations), chosen by searches scored
on the worse of tt and ss_cold; 22 ohm gave 0.4 dB more at tt but 1 dB less at ss_cold.
