#!/usr/bin/env python3
"""Post scripts of the transistor benches: read the run's raw file (and netlist) and print figures.

usage: post.py pa|burst|pdn|pdnburst [RUN_DIR]     (RUN_DIR defaults to $SIGNOFF_DIR, else the current folder)

Each figure is printed as 'name = number'. A missing or garbled raw file, a missing vector, a window outside the
run or an unsettled result prints an error, no figure, and exits 1.
Bench conventions (the decks write these vectors):
  pa.raw     time rfo vsup i(vsup) vdd_int i(vidrv) rfip rfin i(vinp) i(vinn), and inside the macro the switch
             gates xdut.gp xdut.gn, the drains xdut.dp xdut.dn and the well bias xdut.vbb; the parameter file pa.par
  burst.raw  time rfo en ready vdd_int vsup + every MOS terminal node; burst.par
  pdn.raw    time vsup i(vsup); pdn.par      pdnburst.raw  time vsup i(vsup) ready; pdnburst.par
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
    missing = [k for k in keys if k not in par]
    if missing:
        raise BenchError(f"parameter file lacks {', '.join(missing)}")
    return [par[k] for k in keys]


def one_plot(path):
    plots = [p for p in read_raw(path) if p["names"] and p["names"][0] == "time"]
    if len(plots) != 1:
        raise BenchError(f"{path}: expected one transient plot, found {len(plots)}")
    return plots[0]


def pa_figures(plot, par):
    """Output power, efficiency and supply power over the last `ncycles` whole cycles; fails if not settled."""
    f0, rl, ncyc, tol_db, tol_p = need(par, "f0", "rload", "ncycles", "settle_db", "settle_pct")
    t, rfo, vsup, isup, vddi, idrv, vinp, vinn, iinp, iinn = vectors(
        plot, "time", "rfo", "vsup", "i(vsup)", "vdd_int", "i(vidrv)", "rfip", "rfin", "i(vinp)", "i(vinn)")
    n = int(ncyc)
    t_stop = float(t[-1])          # the windows end with the run
    windows = []
    for end in (t_stop, t_stop - n / f0):          # the last n cycles, then the n before them
        h = harmonic_powers_dbm(t, rfo, f0, end, n, rl, nharm=2)
        # ngspice gives a source's current flowing into its + node: a supply that delivers power reads negative
        pdc = -mean_power(t, vsup, isup, f0, end, n)
        windows.append((h, pdc))
    (h, pdc), (hp, pdcp) = windows
    if abs(h[0] - hp[0]) > tol_db or abs(pdc - pdcp) > tol_p / 100 * abs(pdc):
        raise BenchError(f"not settled: pout {hp[0]:.3f} -> {h[0]:.3f} dBm, pdc {pdcp*1e3:.3f} -> {pdc*1e3:.3f} mW "
                         f"over successive windows of {n} cycles")
    # buffers and drivers: the ammeter vidrv (0 V, + node on vdd_int) feeds their VDDD port
    pdrv = mean_power(t, vddi, idrv, f0, t_stop, n)
    # RF input power delivered into the two macro pins by the 50 ohm sources (current into the pin is -i(source))
    pin = -mean_power(t, vinp, iinp, f0, t_stop, n) - mean_power(t, vinn, iinn, f0, t_stop, n)
    pout = 1e-3 * 10 ** (h[0] / 10)
    if pdc <= 0:
        raise BenchError(f"supply power {pdc:g} W is not positive")
    figs = {}
    figs["pout_dbm"] = h[0]
    figs["h2_dbc"] = h[1] - h[0]
    figs["pdc_mw"] = pdc * 1e3
    figs["pdrv_mw"] = pdrv * 1e3
    figs["pin_mw"] = pin * 1e3
    figs["pae_pct"] = 100 * (pout - pin) / pdc
    figs.update(switch_figures(plot, f0, t_stop, n))
    return figs


def switch_figures(plot, f0, t_stop, n):
    """Switch-gate duty of each side, drain voltage at turn-on and well-bias ripple over the last n cycles.

    The level is VDD/2 of the supply source. vd_on_v is the magnitude of a side's drain voltage at the instant its
    own gate crosses VDD/2 rising, the largest over the window and over the two sides.
    """
    t, vsup, gp, gn, dp, dn, vbb = vectors(plot, "time", "vsup", "xdut.gp", "xdut.gn", "xdut.dp", "xdut.dn",
                                           "xdut.vbb")
    half = float(np.median(vsup)) / 2
    figs = {"duty_pct_p": 100 * duty(t, gp, half, f0, t_stop, n),
            "duty_pct_n": 100 * duty(t, gn, half, f0, t_stop, n)}
    sides = []
    for side, g, d in (("p", gp, dp), ("n", gn, dn)):
        _, vd = at_crossings(t, g, half, d, f0, t_stop, n, rising=True)
        sides.append((side, float(np.max(np.abs(vd)))))
    side, vd_on = worst(sides, "max")
    print(f"# vd_on_v is side {side}")
    figs["vd_on_v"] = vd_on
    figs["vbb_ripple_mv"] = 1e3 * peak_to_peak(t, vbb, f0, t_stop, n)
    return figs


def burst_figures(plot, par, devices):
    """Wake-up, settled power and stress of the burst.

    EN's edges are read from its waveform: the first rise is the wake-up's reference, the first fall after it
    ends the first enable, whose last `final_window` seconds give the final power (it must be flat within
    0.1 dB); the last rise is the re-enable, after which READY must rise again. The switch gates' duty is taken
    over the `duty_cycles` carrier cycles from READY.
    """
    f0, rl, t_fin, n_duty = need(par, "f0", "rload", "final_window", "duty_cycles")
    t, rfo, en, ready, vddi, vsup, gp, gn = vectors(plot, "time", "rfo", "en", "ready", "vdd_int", "vsup",
                                                    "xdut.gp", "xdut.gn")
    vdd = float(np.median(vsup))
    t_rise = crossing(t, en, vdd / 2, rising=True)
    t_off = crossing(t, en, vdd / 2, rising=False, after=t_rise)
    t_ready = crossing(t, ready, vdd / 2, rising=True, after=t_rise)
    t_final0 = t_off - t_fin
    if t_ready > t_final0:
        raise BenchError(f"READY rose {(t_ready - t_rise)*1e9:.1f} ns after EN, after the final window's start")
    ncyc = int(math.floor(t_fin * f0))
    h = harmonic_powers_dbm(t, rfo, f0, t_off, ncyc, rl, nharm=1)
    ends, p = cycle_power(t, rfo, f0, t_rise, t_off, rl)
    pf = p[ends > t_final0]
    half = len(pf) // 2
    if half < 2:
        raise BenchError("final window holds too few cycles")
    d = abs(10 * math.log10(np.mean(pf[half:]) / np.mean(pf[:half])))
    if d > 0.1:
        raise BenchError(f"output power still moves {d:.2f} dB within the final window")
    wake = settle_time(ends, p, t_rise, float(np.mean(pf)), tol_db=1.0)
    figs = {"wake_ns": wake * 1e9, "pout_dbm": h[0], "ready_ns": (t_ready - t_rise) * 1e9,
            "vdd_max_v": float(np.max(vddi))}
    t_re = crossings(t, en, vdd / 2, rising=True)[-1]
    if t_re <= t_off:
        raise BenchError("EN never rises again after the first enable")
    figs["ready_margin_ns"] = figs["ready_ns"] - figs["wake_ns"]
    t_duty = t_ready + int(n_duty) / f0
    figs["duty_ready_pct_p"] = 100 * duty(t, gp, vdd / 2, f0, t_duty, int(n_duty))
    figs["duty_ready_pct_n"] = 100 * duty(t, gn, vdd / 2, f0, t_duty, int(n_duty))
    figs["reen_ready_ns"] = (crossing(t, ready, vdd / 2, rising=True, after=t_re) - t_re) * 1e9
    # READY must stay low from EN's fall to the re-enable (glitch and ring-down included)
    sel = (t > t_off + 2e-9) & (t < t_re)
    if np.any(ready[sel] > vdd / 2):
        raise BenchError("READY rose between EN's fall and the re-enable")
    stress = peak_stress(devices, plot)
    for k in ("hv_vgd_max_v", "hv_vds_max_v", "lv_vmax_v"):
        if k not in stress:
            raise BenchError(f"no device gives {k}")
        inst, val = stress[k]
        figs[k] = val
        print(f"# {k} set by {inst}")
    return figs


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
    wins = []
    k = 1
    while f"w{k}_end" in par:
        end = par[f"w{k}_end"]
        n = int(par[f"w{k}_cycles"]) if f"w{k}_cycles" in par else 2
        wins.append((f"w{k}", -1e6 * mean_over(t, isup, fclk, end, n)))
        k += 1
    if not wins:
        raise BenchError("parameter file names no window")
    figs = {}
    for name, val in wins:
        figs[f"idd_{name}_ua"] = val
    name, val = worst(wins, "max")
    figs["idd_ua"] = val
    print(f"# idd_ua is window {name}")
    return figs


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("pa", "burst", "pdn", "pdnburst"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    run = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        plot = one_plot(os.path.join(run, f"{bench}.raw"))
        par = read_par(os.path.join(run, f"{bench}.par"))
        if bench == "pa":
            figs = pa_figures(plot, par)
        elif bench == "burst":
            figs = burst_figures(plot, par, flatten(os.path.join(run, "run.sp")))
        else:
            figs = pdn_figures(plot, par)
    except (RawError, MeasureError, NetlistError, BenchError) as e:
        print(f"post {bench}: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        if not math.isfinite(v):
            print(f"post {bench}: {k} is not finite", file=sys.stderr)
            return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
