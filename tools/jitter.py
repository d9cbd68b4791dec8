#!/usr/bin/env python3
"""Driver jitter at the switch gate, an estimate from .noise (bench jitter): each stage's rms output noise at its trip
point over its output's slope at VDD/2, added in rms over the stages, for the gate's rising and falling edges.

usage: jitter.py [RUN_DIR]     (RUN_DIR defaults to $SIGNOFF_DIR, else the current folder)

jitter.par holds 'stages N' and, for each stage k = 0 .. N-1 (stage N-1 drives the switch gate), vnK (V rms),
srK and sfK (rising and falling slopes, V/s). Every stage inverts, so the stage k's edge in a rising gate edge rises
when N-1-k is even. A missing, garbled or non-positive value prints an error, no figure, and exits 1.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import BenchError, need, read_par  # noqa: E402


def jitter_estimate(par):
    """(rise_s, fall_s, per-stage lines): rms jitter of the gate's rising and falling edges, seconds."""
    (n,) = need(par, "stages")
    if n != int(n) or n < 1:
        raise BenchError(f"stages {n:g} is not a positive whole number")
    n = int(n)
    rise2 = fall2 = 0.0
    lines = []
    for k in range(n):
        vn, sr, sf = need(par, f"vn{k}", f"sr{k}", f"sf{k}")
        for name, value in ((f"vn{k}", vn), (f"sr{k}", sr), (f"sf{k}", sf)):
            if not (math.isfinite(value) and value > 0):
                raise BenchError(f"{name} = {value:g} is not a positive number")
        same = (n - 1 - k) % 2 == 0           # this stage's edge goes the gate's way
        in_rise = vn / (sr if same else sf)
        in_fall = vn / (sf if same else sr)
        rise2 += in_rise ** 2
        fall2 += in_fall ** 2
        lines.append(f"# stage {k}: {vn*1e6:.4g} uV rms; {in_rise*1e15:.4g} fs in the gate's rise, "
                     f"{in_fall*1e15:.4g} fs in its fall")
    return math.sqrt(rise2), math.sqrt(fall2), lines


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        rise, fall, lines = jitter_estimate(read_par(os.path.join(run, "jitter.par")))
    except BenchError as e:
        print(f"jitter: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"jitter_est_rise_fs = {rise*1e15:.6g}")
    print(f"jitter_est_fall_fs = {fall*1e15:.6g}")
    print(f"jitter_est_fs = {max(rise, fall)*1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
