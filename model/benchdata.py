"""Readers of the block benches' output files; a missing, empty or garbled file raises BenchDataError."""
import os

import numpy as np


class BenchDataError(Exception):
    pass


def columns(path, names):
    """The named columns of an ngspice wrdata file (wr_vecnames, wr_singlescale; header lines may repeat)."""
    if not os.path.exists(path):
        raise BenchDataError(f"{path}: no such file; the block bench did not write it")
    header = None
    rows = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                if header is not None and words != header:
                    raise BenchDataError(f"{path}:{number}: header {words} differs from {header}") from None
                header = words
                continue
            if header is None or len(values) != len(header):
                raise BenchDataError(f"{path}:{number}: {len(values)} numbers where the header has "
                                     f"{0 if header is None else len(header)} names")
            rows.append(values)
    if not rows:
        raise BenchDataError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: a value is not finite")
    out = []
    for name in names:
        if name not in header:
            raise BenchDataError(f"{path}: no column {name!r} (has {', '.join(header)})")
        out.append(data[:, header.index(name)])
    return out


def switch_table(path):
    """(vd grid, vg levels, current[level, vd]) from a model_switch current file: one drain sweep per level."""
    vd, current, vg = columns(path, ["v-sweep", "id", "vg"])
    levels = []
    for value in vg:
        if not levels or abs(value - levels[-1]) > 1e-9:
            levels.append(value)
    levels = np.array(levels)
    count = len(levels)
    if count < 2 or vd.size % count:
        raise BenchDataError(f"{path}: {vd.size} points do not split into {count} gate levels")
    per = vd.size // count
    grid = vd[:per]
    for k in range(count):
        block = slice(k * per, (k + 1) * per)
        if np.max(np.abs(vd[block] - grid)) > 1e-9 or np.max(np.abs(vg[block] - levels[k])) > 1e-9:
            raise BenchDataError(f"{path}: gate level {k} is not one whole drain sweep")
    return grid, levels, current.reshape(count, per)


def cap_table(path):
    """(drain voltage, series capacitance, series resistance) of the off-state drain at f0: Z = rs + 1/(j w cs)."""
    vd, cs, rs = columns(path, ["vdc", "cs", "rs"])
    return vd, cs, rs


def values(path):
    """'name = number' lines of a bench's log (the parts bench prints its measured values so)."""
    if not os.path.exists(path):
        raise BenchDataError(f"{path}: no such file; the block bench did not write it")
    out = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    out[words[0]] = float(words[2])
                except ValueError:
                    raise BenchDataError(f"{path}: {line.strip()!r}: not a number") from None
    return out
