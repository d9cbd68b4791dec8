#!/usr/bin/env python3
"""post.py: figures of the transistor benches from their raw files

Reads the run's raw file (and netlist) and prints figures.

usage: post.py pa|burst|wake|pdn|pdnoff|pdncar|ramp [RUN_DIR]    (RUN_DIR defaults to $SIGNOFF_DIR, else the current folder)

Each figure is printed as 'name = number'. A missing or garbled raw file, a missing vector, a window outside the
run or an unsettled result prints an error, no figure, and exits 1.
Bench conventions (the decks write these vectors):
  pa.raw     time rfo vsup i(vsup) vdd_int i(vidrv) rfip rfin i(vinp) i(vinn), and inside the macro the switch
             gates xdut.gp xdut.gn, the drains xdut.dp xdut.dn, the well bias port xdut.vbb and a node of the
             p-well inside the core, vbb_well; the parameter file pa.par
  burst.raw  time rfo en ready vdd_int vsup + every MOS terminal node; burst.par
  wake.raw   time rfo en ready vdd_int vsup xdut.gp xdut.gn; wake.par
  pdn.raw    time vsup i(vsup) ready (a burst, then power-down); pdn.par
  pdnoff.raw, pdncar.raw  time vsup i(vsup) (power-down from the operating point); pdnoff.par, pdncar.par
  ramp.raw   time vsup i(vsup); ramp.par (as pdn: the windows after the supply's ramp)
A .par file holds 'name value' lines: the carrier frequency, the load, and the bench's time marks.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw, vectors  # noqa: E402
from rfmeasure import (MeasureError, at_crossings, crossing, crossings, cycle_power, dbm, duty,  # noqa: E402
                       harmonic_powers_dbm, mean_over, mean_power, peak_to_peak, settle_time, worst)
from stress import NetlistError, flatten, peak_stress  # noqa: E402


class BenchError(Exception):
    pass


def read_par(path):
    if not os.path.exists(path):
        raise BenchError(f"{path}: no parameter file")
    par = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise BenchError(f"{path}: line not understood: {line.strip()!r}")
            try:
                par[words[0].lower()] = float(words[1])
            except ValueError:
                raise BenchError(f"{path}: not a number: {line.strip()!r}") from None
    return par


def need(par, *keys):
    missing = [key for key in keys if key not in par]
    if missing:
        raise BenchError(f"parameter file lacks {', '.join(missing)}")
    return [par[key] for key in keys]


def one_plot(path):
    plots = [p for p in read_raw(path) if p["names"] and p["names"][0] == "time"]
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one transient plot, found {len(plots)}")
    return plots[0]


def pa_figures(plot, par):
    """Output power, efficiency and supply power over the last `ncycles` whole cycles; fails if not settled."""
    f0, r_load, n_cycles, tol_db, tol_pct = need(par, "f0", "rload", "ncycles", "settle_db", "settle_pct")
    t, rfo, vsup, isup, v_drivers, i_drivers, v_in_p, v_in_n, i_in_p, i_in_n = vectors(
        plot, "time", "rfo", "vsup", "i(vsup)", "vdd_int", "i(vidrv)", "rfip", "rfin", "i(vinp)", "i(vinn)")
    cycles = int(n_cycles)
    t_stop = float(t[-1])          # the windows end with the run
    windows = []
    for end in (t_stop, t_stop - cycles / f0):          # the last window, then the one before it
        harmonics = harmonic_powers_dbm(t, rfo, f0, end, cycles, r_load, nharm=2)
        # ngspice gives a source's current flowing into its + node: a supply that delivers power reads negative
        pdc = -mean_power(t, vsup, isup, f0, end, cycles)
        windows.append((harmonics, pdc))
    (harmonics, pdc), (harmonics_before, pdc_before) = windows
    if abs(harmonics[0] - harmonics_before[0]) > tol_db or abs(pdc - pdc_before) > tol_pct / 100 * abs(pdc):
        raise BenchError(f"not settled: pout {harmonics_before[0]:.3f} -> {harmonics[0]:.3f} dBm, "
                         f"pdc {pdc_before*1e3:.3f} -> {pdc*1e3:.3f} mW over successive windows of {cycles} cycles")
    # buffers and drivers: the ammeter vidrv (0 V, + node on vdd_int) feeds their VDDD port
    pdrv = mean_power(t, v_drivers, i_drivers, f0, t_stop, cycles)
    # RF input power delivered into the two macro pins by the 50 ohm sources (current into the pin is -i(source))
    pin = -mean_power(t, v_in_p, i_in_p, f0, t_stop, cycles) - mean_power(t, v_in_n, i_in_n, f0, t_stop, cycles)
    pout = 1e-3 * 10 ** (harmonics[0] / 10)
    if pdc <= 0:
        raise BenchError(f"supply power {pdc:g} W is not positive")
    figures = {}
    figures["pout_dbm"] = harmonics[0]
    figures["h2_dbc"] = harmonics[1] - harmonics[0]
    figures["pdc_mw"] = pdc * 1e3
    figures["pdrv_mw"] = pdrv * 1e3
    figures["pin_mw"] = pin * 1e3
    figures["pae_pct"] = 100 * (pout - pin) / pdc
    figures.update(switch_figures(plot, f0, t_stop, cycles))
    return figures


def switch_figures(plot, f0, t_stop, cycles):
    """Switch-gate duty of each side, drain voltage at turn-on and well-bias ripple (inside the
    p-well and at the port) over the last `cycles` cycles.

    The level is VDD/2 of the supply source. vd_on_v is the magnitude of a side's drain voltage at the instant its
    own gate crosses VDD/2 rising, the largest over the window and over the two sides.
    """
    t, vsup, gate_p, gate_n, drain_p, drain_n, vbb, well = vectors(plot, "time", "vsup", "xdut.gp", "xdut.gn",
                                                                   "xdut.dp", "xdut.dn", "xdut.vbb", "vbb_well")
    half = float(np.median(vsup)) / 2
    figures = {"duty_pct_p": 100 * duty(t, gate_p, half, f0, t_stop, cycles),
               "duty_pct_n": 100 * duty(t, gate_n, half, f0, t_stop, cycles)}
    sides = []
    for side, gate, drain in (("p", gate_p, drain_p), ("n", gate_n, drain_n)):
        _, drain_at_turn_on = at_crossings(t, gate, half, drain, f0, t_stop, cycles, rising=True)
        sides.append((side, float(np.max(np.abs(drain_at_turn_on)))))
    side, vd_on = worst(sides, "max")
    print(f"# vd_on_v is side {side}")
    figures["vd_on_v"] = vd_on
    figures["vbb_ripple_mv"] = 1e3 * peak_to_peak(t, well, f0, t_stop, cycles)
    figures["vbb_port_ripple_mv"] = 1e3 * peak_to_peak(t, vbb, f0, t_stop, cycles)
    return figures


def wake_up(t, rfo, ready, gates, vdd, t_rise, t_end, par):
    """Wake-up from EN's rise at t_rise to an enable that holds until t_end: READY's first rise, the final power
    over the last `final_window` seconds before t_end (flat within 0.1 dB, and after READY), the time to
    cycle-averaged power within 1 dB of it, and the switch gates' (p, n) duty over the `duty_cycles` carrier cycles
    from READY. Returns (figures, READY's time)."""
    f0, r_load, final_window, duty_cycles = need(par, "f0", "rload", "final_window", "duty_cycles")
    t_ready = crossing(t, ready, vdd / 2, rising=True, after=t_rise)
    t_final = t_end - final_window
    if t_ready > t_final:
        raise BenchError(f"READY rose {(t_ready - t_rise)*1e9:.1f} ns after EN, after the final window's start")
    final_cycles = int(math.floor(final_window * f0))
    harmonics = harmonic_powers_dbm(t, rfo, f0, t_end, final_cycles, r_load, nharm=1)
    ends, cycle_powers = cycle_power(t, rfo, f0, t_rise, t_end, r_load)
    final_powers = cycle_powers[ends > t_final]
    half = len(final_powers) // 2
    if half < 2:
        raise BenchError("final window holds too few cycles")
    drift_db = abs(10 * math.log10(np.mean(final_powers[half:]) / np.mean(final_powers[:half])))
    if drift_db > 0.1:
        raise BenchError(f"output power still moves {drift_db:.2f} dB within the final window")
    wake = settle_time(ends, cycle_powers, t_rise, float(np.mean(final_powers)), tol_db=1.0)
    figures = {"wake_ns": wake * 1e9, "pout_dbm": harmonics[0], "ready_ns": (t_ready - t_rise) * 1e9}
    figures["ready_margin_ns"] = figures["ready_ns"] - figures["wake_ns"]
    t_duty = t_ready + int(duty_cycles) / f0
    for side, gate in zip("pn", gates):
        figures[f"duty_ready_pct_{side}"] = 100 * duty(t, gate, vdd / 2, f0, t_duty, int(duty_cycles))
    return figures, t_ready


def burst_figures(plot, par, devices):
    """Wake-up, settled power and stress of the burst.

    EN's edges are read from its waveform: the first rise is the wake-up's reference, the first fall after it
    ends the first enable, whose last `final_window` seconds give the final power (it must be flat within
    0.1 dB); the last rise is the re-enable, after which READY must rise again. The switch gates' duty is taken
    over the `duty_cycles` carrier cycles from READY.
    """
    t, rfo, en, ready, v_internal, vsup, gate_p, gate_n = vectors(plot, "time", "rfo", "en", "ready", "vdd_int",
                                                                  "vsup", "xdut.gp", "xdut.gn")
    vdd = float(np.median(vsup))
    t_rise = crossing(t, en, vdd / 2, rising=True)
    t_off = crossing(t, en, vdd / 2, rising=False, after=t_rise)
    figures, _ = wake_up(t, rfo, ready, (gate_p, gate_n), vdd, t_rise, t_off, par)
    figures["vdd_max_v"] = float(np.max(v_internal))
    # over the whole run: both enables, the glitch and the off time between (R29)
    figures["vdd_min_v"] = float(np.min(v_internal))
    t_reenable = crossings(t, en, vdd / 2, rising=True)[-1]
    if t_reenable <= t_off:
        raise BenchError("EN never rises again after the first enable")
    figures["reen_ready_ns"] = (crossing(t, ready, vdd / 2, rising=True, after=t_reenable) - t_reenable) * 1e9
    # READY must stay low from EN's fall to the re-enable (glitch and ring-down included)
    between = (t > t_off + 2e-9) & (t < t_reenable)
    if np.any(ready[between] > vdd / 2):
        raise BenchError("READY rose between EN's fall and the re-enable")
    stress = peak_stress(devices, plot)
    for figure in ("hv_vgd_max_v", "hv_vds_max_v", "hv_vdb_max_v", "lv_vmax_v"):
        if figure not in stress:
            raise BenchError(f"no device gives {figure}")
        device, value = stress[figure]
        figures[figure] = value
        print(f"# {figure} set by {device}")
    return figures


def wake_figures(plot, par):
    """One wake-up (bench wake): EN rises once and holds to the end of the run, whose last `final_window` seconds
    give the final power; READY must rise before them and stay high. The switch gates' duty over the
    `duty_cycles` carrier cycles from READY."""
    t, rfo, en, ready, vsup, gate_p, gate_n = vectors(plot, "time", "rfo", "en", "ready", "vsup", "xdut.gp",
                                                      "xdut.gn")
    vdd = float(np.median(vsup))
    t_rise = crossing(t, en, vdd / 2, rising=True)
    if np.any(crossings(t, en, vdd / 2, rising=False) > t_rise):
        raise BenchError("EN falls after its rise: the wake bench holds one enable to the end of the run")
    figures, t_ready = wake_up(t, rfo, ready, (gate_p, gate_n), vdd, t_rise, float(t[-1]), par)
    if np.any(ready[t > t_ready + 2e-9] < vdd / 2):
        raise BenchError("READY fell after it rose, EN high")
    return figures


def pdn_figures(plot, par):
    """Supply current in each window, averaged over whole REFCLK cycles (two unless the window says); the worst
    window is idd_ua. With burst_on and burst_off, READY must rise between them: the windows after them then start
    from the state that a burst leaves."""
    fclk = need(par, "fref")[0]
    t, vsup, isup = vectors(plot, "time", "vsup", "i(vsup)")
    if "burst_on" in par or "burst_off" in par:
        t_on, t_off = need(par, "burst_on", "burst_off")
        (ready,) = vectors(plot, "ready")
        vdd = float(np.median(vsup))
        rises = crossings(t, ready, vdd / 2, rising=True)
        if not np.any((rises > t_on) & (rises < t_off)):
            raise BenchError(f"READY did not rise during the burst ({t_on*1e9:g} to {t_off*1e9:g} ns)")
    currents = []
    number = 1
    while f"w{number}_end" in par:
        end = par[f"w{number}_end"]
        cycles = int(par[f"w{number}_cycles"]) if f"w{number}_cycles" in par else 2
        currents.append((f"w{number}", -1e6 * mean_over(t, isup, fclk, end, cycles)))
        number += 1
    if not currents:
        raise BenchError("parameter file names no window")
    figures = {}
    for window, current in currents:
        figures[f"idd_{window}_ua"] = current
    window, current = worst(currents, "max")
    figures["idd_ua"] = current
    print(f"# idd_ua is window {window}")
    return figures


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("pa", "burst", "wake", "pdn", "pdnoff", "pdncar", "ramp"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    run = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        plot = one_plot(os.path.join(run, f"{bench}.raw"))
        par = read_par(os.path.join(run, f"{bench}.par"))
        if bench == "pa":
            figures = pa_figures(plot, par)
        elif bench == "burst":
            figures = burst_figures(plot, par, flatten(os.path.join(run, "run.sp")))
        elif bench == "wake":
            figures = wake_figures(plot, par)
        else:
            figures = pdn_figures(plot, par)
    except (RawError, MeasureError, NetlistError, BenchError) as e:
        print(f"post {bench}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post {bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
