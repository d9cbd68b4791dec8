#!/usr/bin/env python3
"""The datasheet's plots (doc/*.png), from finished runs (a generator: the datasheet names each plot's run).

usage: plots.py waves RUN_DIR OUT.png        drain and switch-gate waveforms, last three carrier cycles of a pa run
       plots.py supply MODEL.csv PA.csv OUT.png   pout and PAE against supply at 27 C (make model-records' CSVs):
                                             model lines, transistor points
       plots.py wake RUN_DIR OUT.png [...]   cycle-averaged output power from EN, one burst or wake run a curve

A missing or garbled input stops it with a message and exit 1; nothing is drawn from a partial input.
"""
import csv
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_raw, vectors  # noqa: E402
from rfmeasure import MeasureError, crossing, cycle_power, dbm  # noqa: E402

F0 = 2.4e9
R_LOAD = 50.0


class PlotError(Exception):
    pass


def transient(run_dir, name):
    path = os.path.join(run_dir, name)
    if not os.path.exists(path):
        raise PlotError(f"{path}: no raw file")
    plots = [p for p in read_raw(path) if p["names"] and p["names"][0] == "time"]
    if len(plots) != 1:
        raise PlotError(f"{path}: expected one transient plot, found {len(plots)}")
    return plots[0]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def waves(run_dir, out):
    t, dp, dn, gp, gn, vsup = vectors(transient(run_dir, "pa.raw"), "time", "xdut.dp", "xdut.dn", "xdut.gp",
                                      "xdut.gn", "vsup")
    keep = t >= t[-1] - 3 / F0
    ts = (t[keep] - t[keep][0]) * 1e12
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    top.plot(ts, dp[keep], label="DP")
    top.plot(ts, dn[keep], label="DN")
    top.set_ylabel("drain (V)")
    top.legend(loc="upper right")
    bottom.plot(ts, gp[keep], label="GP")
    bottom.plot(ts, gn[keep], label="GN")
    bottom.axhline(float(np.median(vsup)) / 2, color="grey", lw=0.6, ls=":")
    bottom.set_ylabel("switch gate (V)")
    bottom.set_xlabel("time (ps), last three carrier cycles")
    bottom.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def read_csv(path, columns):
    """The named columns of a records CSV (model/records.py) as float rows; a missing or garbled one fails."""
    if not os.path.exists(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path, newline="") as f:
        for n, row in enumerate(csv.DictReader(line for line in f if not line.startswith("#")), start=2):
            try:
                point = tuple(float(row[c]) for c in columns)
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: row {n} not understood: {row}") from None
            if not all(map(math.isfinite, point)):
                raise PlotError(f"{path}: row {n} not finite: {row}")
            rows.append(point)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return np.array(rows)


def supply_points(model_csv, pa_csv, temp_c=27.0):
    """(model, transistors): rows vdd_v, pout_dbm, pae_pct at temp_c, sorted by supply."""
    model = read_csv(model_csv, ("vdd_v", "temp_c", "pout_model_dbm", "pae_model_pct"))
    pa = read_csv(pa_csv, ("vdd_v", "temp_c", "pout_dbm", "pae_pct"))
    pick = [np.array(sorted(r[:, [0, 2, 3]].tolist())) for r in (model[model[:, 1] == temp_c],
                                                                 pa[pa[:, 1] == temp_c])]
    if not len(pick[0]):
        raise PlotError(f"{model_csv}: no row at {temp_c} C")
    return pick[0], pick[1]


def supply(model_csv, pa_csv, out):
    m, x = supply_points(model_csv, pa_csv)
    plt = pyplot()
    fig, left = plt.subplots(figsize=(6.4, 3.6))
    right = left.twinx()
    left.plot(m[:, 0], m[:, 1], "C0-", label="pout, model")
    right.plot(m[:, 0], m[:, 2], "C1-", label="PAE, model")
    if len(x):
        left.plot(x[:, 0], x[:, 1], "C0o", label="pout, transistors")
        right.plot(x[:, 0], x[:, 2], "C1s", label="PAE, transistors")
    left.set_xlabel("supply (V), tt, 27 C")
    left.set_ylabel("output power (dBm)")
    right.set_ylabel("PAE (%)")
    lines = left.get_lines() + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def wake(run_dirs, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for run_dir in run_dirs:
        names = [n for n in os.listdir(run_dir) if n.endswith(".raw")] if os.path.isdir(run_dir) else []
        if len(names) != 1:
            raise PlotError(f"{run_dir}: expected one raw file, found {len(names)}")
        t, rfo, en = vectors(transient(run_dir, names[0]), "time", "rfo", "en")
        vdd_half = float(np.max(en)) / 2
        t_rise = crossing(t, en, vdd_half, rising=True)
        falls = t[(t > t_rise) & (en < vdd_half)]
        t_end = float(falls[0]) if len(falls) else float(t[-1])
        ends, p = cycle_power(t, rfo, F0, t_rise, t_end, R_LOAD)
        name = os.path.basename(os.path.normpath(run_dir))
        count = re.search(r"wcnt_(\d+)", name)
        ax.plot((ends - t_rise) * 1e9, [dbm(x) if x > 0 else np.nan for x in p],
                label=f"WCNT {count.group(1)}" if count else name)
    ax.set_xlabel("time from EN rising (ns)")
    ax.set_ylabel("cycle-averaged output power (dBm)")
    ax.set_ylim(bottom=-10)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) < 4 or argv[1] not in ("waves", "supply", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "waves":
            waves(argv[2], argv[3])
        elif argv[1] == "supply":
            if len(argv) != 5:
                raise PlotError("supply takes MODEL.csv PA.csv OUT.png")
            supply(argv[2], argv[3], argv[4])
        else:
            wake(argv[2:-1], argv[-1])
    except (PlotError, RawError, MeasureError, OSError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
