# bufloop: the first loop-gain method overstated the phase margin

- Failed: a return ratio taken from the 2x2 impedance matrix of G and OUT (no break) gave 96.7 deg at
  244 MHz; a true Middlebrook break at OUT -> RFB on a flattened copy gave 82.4 deg at 147 MHz.
- Cause: the matrix method lumps every non-reciprocal part (the MOS charge model's Cgd/Cdg) into gm.
- Fix: bench/bufloop.sp takes the cell's own RFB out (its r3_cmc element's m set to 1e-9), puts in an
  identical copy whose element parameters are read off the cell, and breaks the loop there with a
  Middlebrook voltage and current probe; it checks the operating point is unchanged. It matches the
  flattened check exactly (22.76 dB, 146.7 MHz, 82.40 deg on that version).
