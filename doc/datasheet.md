# eurburst-classe-pa datasheet

A burst-mode 2.4 GHz Class-E power amplifier hard macro for a low-power radio SoC on IHP SG13G2. It takes a
differential carrier, drives single-ended RF into 50 ohm through an on-chip lumped balun, wakes from power-down in
a few hundred nanoseconds and draws about 2 uA when off. A wake-up sequencer (SystemVerilog, pa_seq) charges the
cascode gate bias through a PMOS for a counted number of reference cycles (charging acceleration), then starts the
drivers and raises READY.

Every figure below names the run that made it and says whether it comes from the model, the schematic or the
extracted layout. "Extracted" means pa_core and pa_cgbias as drawn by `layout/draw.tcl` and extracted by Magic, the
netlists that `signoff/classe_pa.toml` simulates (pa_core with the wiring and p-well resistance computed by
`layout/pa_core_pex.py`, pa_cgbias with its fingers merged and no wiring resistance); pa_buf, pa_drv and pa_outnet
are always their schematics, and the coils are lumped models (`design/coil.spice`). Magic's own rc extraction of
both cells gives a higher PAE than this stand-in (about 5 points at ss_hot and ff_hot, `shared` design review R25):
the stand-in is the conservative one, and until the two are reconciled the margins below are those of the
stand-in.

## Ports

| Port | Dir | What |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.1 V |
| RFIP, RFIN | in | differential 2.4 GHz carrier, each side 0.5 V peak-to-peak from 50 ohm; AC-coupled inside |
| EN | in | asynchronous enable, active high; low = power-down and reset of the sequencer |
| REFCLK | in | 32 MHz reference; may run or stop, high or low, while EN is low; the sequencer counts its falling edges |
| WCNT[2:0] | in | fast-charge window in REFCLK cycles, static during a burst; default 4 (125 ns); counts under 4 wait 48 cycles (1.5 us) before RUN |
| RFO | out | single-ended RF into 50 ohm |
| READY | out | rises two REFCLK cycles after the drivers start; falls at once when EN falls |

## Operating conditions

| Quantity | Range | Corners simulated (`signoff/classe_pa.limits.toml`) |
|---|---|---|
| Supply | 1.0 to 1.1 V (1.05 V typical) | tt 1.05 V 27 C; ss 1.0 V at 85 C and -40 C (passives wcs); ff 1.1 V at 85 C and -40 C (passives bcs) |
| Temperature | -40 to 85 C | |
| Carrier | 2.4 GHz, 0.5 V peak-to-peak a side, 30 ps edges | |
| Load | 50 ohm | |
| Reference | 32 MHz | |

Five crossings of process, supply and passives were run once outside CI: `doc/crossings.md`.

## Results at every corner

<!-- results:start -->
<!-- results:end -->

## Stress and power-down

<!-- stress -->

## Wake-up and the WCNT sweep

<!-- wake -->

## The model

<!-- model -->

## Driver jitter (an estimate)

<!-- jitter -->

## Sequencer timing at 1.0 V

<!-- timing -->

## Plots

Made by `tools/plots.py` from the runs each caption names.

![Drain and switch-gate waveforms at tt](pa_waves_tt.png)

![pa_core](pa_core_layout.png)
![pa_cgbias](pa_cgbias_layout.png)
