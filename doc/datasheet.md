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

Wake time is EN rising to the cycle-averaged output power within 1 dB of its final value (row wake, at most
400 ns, default count 4, every corner: the burst figures in the table above). The sequencer synchronises EN over
two REFCLK falls, enters FAST on the third (bias dividers and the charging-acceleration PMOS on, buffers on), holds
FAST for WCNT falls, then starts the drivers (RUN) and raises READY two falls later. Counts under 4 run FAST for
their count and then wait until 48 falls (1.5 us) for the slow dividers alone.

WCNT sweep on transistors (`make wcnt-sweep`, bench wake: one wake-up held until READY plus 250 ns; tt; pa_core and
pa_cgbias extracted, the rest schematic, the sequencer co-simulated; `doc/wcnt_sweep.csv`), beside the model
(`make model-records`, `doc/records/model_wcnt.csv`):

| WCNT | 0 to 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|
| wake, transistors (ns) | 1625.4 | 250.0 | 281.3 | 312.5 | 343.8 |
| READY, transistors (ns) | 1657.0 | 282.0 | 313.3 | 344.5 | 375.8 |
| output power, transistors (dBm) | 14.78 | 14.78 | 14.78 | 14.78 | 14.78 |
| wake, model (ns) | 1637.4 | 262.4 | 293.7 | 324.9 | 356.2 |

Each count above 4 adds one REFCLK period (31.25 ns). The model's wake time is its own definition (after RUN, the
drive's duty within 2 points of final and both bias nodes within 2 % of final), about 12 ns later than the
transistors' 1 dB point. With the default count the window, not the slow dividers, carries the wake-up: 250 ns
against 1625 ns without it.

![Output power from EN rising at WCNT 4, 7 and 0, tt (bench wake, make wcnt-sweep)](wake_wcnt.png)

## The model

`model/` (Python, numpy) computes the differential Class-E stage's periodic steady state from block benches that it
runs at the corner (`signoff/classe_pa.toml`, command bench `model`): the stack's on-state current I(Vds, Vg) and
its off-state drain as a series resistance and C(Vds) at f0 (`bench/model_switch.sp`, extracted pa_core), the
drive's gate waveform, duty and power (`bench/model_drive.sp`, schematic pa_buf and pa_drv), the bias paths'
charging (`bench/model_wake.sp`, extracted pa_cgbias), and pa_outnet's parts at the corner (coils from their L and
Q, `design/coil.spice`: R0 = 2 pi f0 L / Q). It then solves the state equations over 160 carrier cycles, as the pa
bench runs, and compares its output power with the pa deck on transistors in the same run (`pout_err_db`, the
row model, at most 1 dB). No parameter is fitted. Its switch is quasi-static, so it reads high at every corner:
after each turn-off the transistors keep drawing current while the cascode node charges, which a DC table leaves
out (`notes/model-quasi-static-stack.md`). Its figures at each corner are in the table above (bench model).

Records outside CI, `make model-records` (model/records.py; CSVs copied to `doc/records/`), tt, extracted pa_core
and pa_cgbias, the rest schematic:

| Supply (V), 27 C | 0.9 | 1.0 | 1.05 | 1.1 | 1.2 |
|---|---|---|---|---|---|
| pout, model (dBm) | 12.08 | 14.21 | 14.95 | 15.59 | 16.66 |
| PAE, model (%) | 29.7 | 31.6 | 31.5 | 31.3 | 30.4 |
| pout / PAE, transistors (bench pa) | 11.24 / 26.1 | | 14.64 / 30.7 (CI) | | 16.50 / 30.4 |

| Temperature (C), 1.05 V | -40 | 0 | 27 | 85 |
|---|---|---|---|---|
| pout, model (dBm) | 15.11 | 15.02 | 14.95 | 14.77 |
| PAE, model (%) | 32.6 | 32.0 | 31.5 | 30.3 |
| pout / PAE, transistors (bench pa) | 14.85 / 32.6 | | 14.64 / 30.7 (CI) | |

The supply range outside 1.0 to 1.1 V (0.9 and 1.2 V) is shown for the trend only; the macro is specified from 1.0
to 1.1 V. The transistor point at 1.05 V, 27 C is the CI run's pa at tt (the table above).

## Driver jitter (an estimate)

**Estimate.** ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of
the driven switch gate is an estimate from .noise (bench jitter, `bench/jitter.sp` and `tools/jitter.py`; the row
jitter_est, at most 1000 fs, is the project's own): each stage of the chain (pa_buf, then the six stages of
pa_drv, the switch as load) is held alone at its trip point, its output noise over 1 kHz to 1 THz is divided by
its own slope at VDD/2 from a transient, and the stages add in rms, each with the edge that reaches the gate's
rising or falling edge. A real edge passes each trip point in tens of picoseconds, so holding the stage there for
the whole band makes the estimate lean high (`notes/bench-jitter-trip-point-bias.md`). The kit's rppd resistors
make thermal noise in .noise: one 2 um x 20 um rppd at 2619.5 ohm read 6.59 nV/sqrt(Hz), equal to sqrt(4kTR).

Estimated rms jitter at the switch gate (worse edge, the rise; schematic pa_buf and pa_drv; run
`signoff sim signoff/classe_pa.toml jitter --corner C --samples 0` on the records' merge, and the CI run's
figures in the table above): 88 fs at tt, 133 fs at ss_hot, 114 fs at ss_cold, 84 fs at ff_hot, 63 fs at ff_cold.
At tt, 1 ps would be 15 mrad of carrier phase; the estimate is 1.3 mrad.

## Sequencer timing at 1.0 V

The sequencer's timing comes from the kit's stock Liberty, slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C),
read after routing by the stock OpenROAD flow with a 5 % derate, each corner loaded alone (bench `flow`,
`flow/flow.sh`; figures in the table above). The kit has no Liberty at 1.0 V. At 1.08 V the worst
register-to-register path is 3.44 ns from the REFCLK fall, clock tree included, with 28.0 ns of setup slack; the
worst setup slack, 14.14 ns, is on an output (1.29 ns path against half a REFCLK period). The same routed netlist
timed with the kit's slow 1.35 V Liberty gives 2.30 ns, so delay grows 1.49 times from 1.35 to 1.08 V; an
alpha-power fit of that ratio (alpha 1.0 to 2.0) puts the growth from 1.08 to 1.0 V at 1.17 to 1.25 times. With
every delay scaled by 1.25, setup slack at 1.0 V stays at or above 27.2 ns for registers and 13.8 ns for outputs:
setup would fail only if delays grew about elevenfold. These two figures are an estimate from the Liberty files,
not a run at 1.0 V. Hold was not computed at 1.0 V: across the kit's Liberty files the worst hold slack falls as
the cells get faster (0.48 ns at slow 1.08 V, 0.08 ns at fast 1.32 V), so the fast corner's 0.08 ns bounds the
fast silicon at 1.1 V by that trend, not by a run.

## Plots

Made by `tools/plots.py` from the runs each caption names.

![Drain and switch-gate waveforms at tt](pa_waves_tt.png)

![pa_core](pa_core_layout.png)
![pa_cgbias](pa_cgbias_layout.png)
