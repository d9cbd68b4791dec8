#!/usr/bin/env python3
"""The WCNT sweep's table (make wcnt-sweep): one row for each count from its run folder, a failed run with its cause.

usage: wcnt_table.py OUT.csv DIR COUNT ...

DIR/N.log is what `signoff sim ... --at wcnt=N --out DIR/N` printed; DIR/N/spec/wake/*/post.log holds the figures
that tools/post.py wake printed. Beside them, from the run's wake.raw and wake.par, the bias at the drivers' start
(the first rise of the p switch gate through VDD/2): VCG and VBB below their values over the final window, in percent,
and the largest drain-to-VCG voltage at pa_core's ports over the run (the cascodes' drain-gate voltage, wiring
inside the core left out). A count whose run failed is a row with its cause from N.log; a count with no log, a post
log that is cut off or garbled, a missing figure or an unreadable raw file stops the table with a message and no
file written.
"""
import datetime
import glob
import os
import re
import subprocess
import sys

import numpy as np

from rawfile import RawError, read_raw, vectors
from rfmeasure import MeasureError, crossing

FIGURES = ("wake_ns", "ready_ns", "ready_margin_ns", "pout_dbm")
BIAS = ("vcg_low_pct", "vbb_low_pct", "vdg_cg_max_v")


class TableError(Exception):
    pass


def read_figures(path):
    figures = {}
    with open(path) as f:
        for line in f:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line)
            if not m:
                raise TableError(f"{path}: line not understood: {line!r}")
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise TableError(f"{path}: not a number: {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def final_window(path):
    if os.path.exists(path):
        with open(path) as f:
            for line in f:
                words = line.split()
                if len(words) == 2 and words[0] == "final_window":
                    try:
                        return float(words[1])
                    except ValueError:
                        break
    raise TableError(f"{path}: no final_window")


def bias_figures(raw_path, window):
    """VCG and VBB below final at the drivers' start (percent) and the largest drain-to-VCG voltage."""
    try:
        plots = [p for p in read_raw(raw_path) if p["names"] and p["names"][0] == "time"]
        if len(plots) != 1:
            raise TableError(f"{raw_path}: expected one transient plot, found {len(plots)}")
        t, vsup, gate, vcg, vbb, dp, dn = vectors(plots[0], "time", "vsup", "xdut.gp", "xdut.vcg", "xdut.vbb",
                                                  "xdut.dp", "xdut.dn")
        t_start = crossing(t, gate, float(np.median(vsup)) / 2, rising=True)
    except (RawError, MeasureError) as e:
        raise TableError(f"{raw_path}: {e}") from None
    final = t >= t[-1] - window
    if t_start >= t[-1] - window:
        raise TableError(f"{raw_path}: the drivers start inside the final window")
    figures = {}
    for name, v in (("vcg_low_pct", vcg), ("vbb_low_pct", vbb)):
        v_final = float(np.mean(v[final]))
        if v_final <= 0:
            raise TableError(f"{raw_path}: {name[:3]} is {v_final:.4g} V over the final window")
        figures[name] = 100 * (v_final - float(np.interp(t_start, t, v))) / v_final
    figures["vdg_cg_max_v"] = float(np.max(np.maximum(dp, dn) - vcg))
    return figures


def failure_cause(log_text, count):
    """The cause that signoff printed for the run, on one line."""
    for line in log_text.splitlines():
        m = re.match(rf"wake \S+ wcnt={count}(\.0)?: (.*)", line)
        if m and "=" not in m.group(2).split(":")[0]:
            return m.group(2).strip()
    lines = [l.strip() for l in log_text.splitlines() if l.strip()]
    return lines[0] if lines else "no output"


def row(folder, count):
    log = os.path.join(folder, f"{count}.log")
    if not os.path.exists(log):
        raise TableError(f"{log}: count {count} was not run")
    with open(log) as f:
        log_text = f.read()
    posts = glob.glob(os.path.join(folder, str(count), "spec", "wake", "*", "post.log"))
    if len(posts) > 1:
        raise TableError(f"{folder}/{count}: {len(posts)} run folders, expected one")
    rc_path = os.path.join(folder, f"{count}.rc")
    rc = open(rc_path).read().strip() if os.path.exists(rc_path) else ""
    if posts and rc == "0":
        figures = read_figures(posts[0])
        run = os.path.dirname(posts[0])
        figures.update(bias_figures(os.path.join(run, "wake.raw"), final_window(os.path.join(run, "wake.par"))))
        return [str(count)] + [f"{figures[name]:.4g}" for name in FIGURES + BIAS] + ["ok"]
    cause = failure_cause(log_text, count).replace(",", ";").replace('"', "'")
    return [str(count)] + [""] * len(FIGURES + BIAS) + [f"failed: {cause}"]


def revision():
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def table(folder, counts):
    rows = [row(folder, count) for count in counts]
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = [f"# generated by tools/wcnt_table.py from `make wcnt-sweep` ({revision()}, {now}); do not edit",
            "# bench wake (signoff/records/wcnt.toml) at tt, 1.05 V, 27 C, one run a count with --samples 0: transistor",
            "# level, pa_core and pa_cgbias as extracted (make pex, as classe_pa simulates them), every other cell as its",
            "# schematic, the sequencer co-simulated (d_cosim, Icarus). EN rises 0.5 ns after a REFCLK fall. vcg_low_pct",
            "# and vbb_low_pct: the bias below its final value when the switch gates first rise; vdg_cg_max_v: the largest",
            "# drain-to-VCG voltage at pa_core's ports.",
            "wcnt," + ",".join(FIGURES + BIAS) + ",status"]
    return "\n".join(head + [",".join(r) for r in rows]) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out, folder, counts = argv[1], argv[2], argv[3:]
    try:
        for count in counts:
            if not re.fullmatch(r"[0-7]", count):
                raise TableError(f"count {count!r} is not 0 to 7")
        text = table(folder, counts)
    except (OSError, TableError) as e:
        print(f"wcnt_table: {e}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
