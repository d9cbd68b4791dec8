"""RF figures over whole carrier cycles of a transient; a window outside the run raises MeasureError."""
import math

import numpy as np


class MeasureError(Exception):
    pass


def window(t, f0, t_stop, ncycles):
    """Start and end of the ncycles whole cycles of f0 that end at t_stop; fails outside the run."""
    t = np.asarray(t, dtype=float)
    if ncycles < 1 or f0 <= 0:
        raise MeasureError("need at least one cycle and a positive frequency")
    t_start = t_stop - ncycles / f0
    if t.size < 2 or t_start < t[0] - 1e-18 or t_stop > t[-1] + 1e-18:
        raise MeasureError(f"window {t_start:.4g}..{t_stop:.4g} s is outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    return t_start, t_stop


def resample_cycles(t, v, f0, t_stop, ncycles, per_cycle=512):
    """Resample v on a uniform grid over the ncycles whole cycles of f0 that end at t_stop."""
    t_start, t_stop = window(t, f0, t_stop, ncycles)
    points = ncycles * per_cycle
    grid = t_start + (np.arange(points) + 0.5) * (t_stop - t_start) / points
    return grid, np.interp(grid, np.asarray(t, dtype=float), np.asarray(v, dtype=float))


def harmonics(t, v, f0, t_stop, ncycles, nharm=3, per_cycle=512):
    """Peak amplitude of harmonics 0..nharm of v over whole cycles (index 0 is the mean)."""
    _, samples = resample_cycles(t, v, f0, t_stop, ncycles, per_cycle)
    points = samples.size
    index = np.arange(points)
    amplitudes = []
    for harmonic in range(nharm + 1):
        phasor = np.sum(samples * np.exp(-2j * math.pi * harmonic * ncycles * index / points)) / points
        amplitudes.append(abs(phasor) if harmonic == 0 else 2 * abs(phasor))
    return np.array(amplitudes)


def dbm(p_watt):
    if p_watt <= 0:
        raise MeasureError(f"power {p_watt:g} W has no dBm value")
    return 10 * math.log10(p_watt / 1e-3)


def harmonic_powers_dbm(t, v, f0, t_stop, ncycles, r_load, nharm=3):
    """Power of harmonics 1..nharm into r_load, in dBm."""
    amp = harmonics(t, v, f0, t_stop, ncycles, nharm)
    return [dbm(a * a / (2 * r_load)) for a in amp[1:]]


def mean_power(t, v, i, f0, t_stop, ncycles):
    """Average of v*i over whole cycles (W); i flows into the element whose voltage is v."""
    _, vv = resample_cycles(t, v, f0, t_stop, ncycles)
    _, ii = resample_cycles(t, i, f0, t_stop, ncycles)
    return float(np.mean(vv * ii))


def mean_over(t, v, f0, t_stop, ncycles):
    _, y = resample_cycles(t, v, f0, t_stop, ncycles)
    return float(np.mean(y))


def cycle_power(t, v, f0, t_start, t_stop, r_load, per_cycle=128):
    """Cycle-averaged power v^2/R for each whole cycle in [t_start, t_stop]: (cycle end times, watts)."""
    n = int(math.floor((t_stop - t_start) * f0 + 1e-9))
    if n < 1:
        raise MeasureError("window holds no whole cycle")
    grid, y = resample_cycles(t, v, f0, t_start + n / f0, n, per_cycle)
    p = np.mean((y * y).reshape(n, per_cycle), axis=1) / r_load
    ends = t_start + (np.arange(n) + 1) / f0
    return ends, p


def settle_time(ends, p, t_ref, p_final, tol_db=1.0):
    """Time from t_ref until the cycle power enters and stays within tol_db of p_final.

    The returned time is the end of the first cycle of the last run of cycles that all lie within tolerance
    (a cycle's average is known at its end), less t_ref. Raises MeasureError if the last cycle is out of
    tolerance (not settled), if the power was within tolerance from the window's start, or if p_final <= 0.
    """
    if p_final <= 0:
        raise MeasureError("final power is not positive")
    ends = np.asarray(ends)
    p = np.asarray(p)
    err = np.abs(10 * np.log10(np.maximum(p, 1e-30) / p_final))
    inside = err <= tol_db
    if inside.size == 0 or not inside[-1]:
        raise MeasureError("output power is not within tolerance at the end of the window")
    last_out = np.nonzero(~inside)[0]
    if last_out.size == 0:
        raise MeasureError("output power was within tolerance from the window's start: no wake-up seen")
    t_in = ends[last_out[-1] + 1]
    if t_in < t_ref:
        raise MeasureError("output power settled before the reference time")
    return float(t_in - t_ref)


def crossings(t, v, level, rising=True):
    """Every time v crosses level (rising or falling), by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def crossing(t, v, level, rising=True, after=None):
    """First time v crosses level (rising or falling) after time `after`."""
    c = crossings(t, v, level, rising)
    if after is not None:
        c = c[c > after]
    if c.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}"
                           + ("" if after is None else f" after {after:.4g} s"))
    return float(c[0])


def duty(t, v, level, f0, t_stop, ncycles):
    """Fraction of the ncycles whole cycles ending at t_stop that v spends above level (crossings interpolated)."""
    t0, t1 = window(t, f0, t_stop, ncycles)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False)))
    edges = np.sort(edges[(edges > t0) & (edges < t1)])
    if edges.size < 2 * ncycles - 2:          # a window's ends may fall on crossings
        raise MeasureError(f"{edges.size} crossings of {level:g} in {ncycles} cycles: the signal does not switch")
    bounds = np.concatenate(([t0], edges, [t1]))
    mids = 0.5 * (bounds[:-1] + bounds[1:])
    high = np.interp(mids, t, v) > level
    return float(np.sum(np.diff(bounds)[high]) / (t1 - t0))


def at_crossings(t, v_ref, level, v, f0, t_stop, ncycles, rising=True):
    """Values of v at each crossing of level by v_ref inside the window: (crossing times, values of v)."""
    t0, t1 = window(t, f0, t_stop, ncycles)
    c = crossings(t, v_ref, level, rising)
    c = c[(c >= t0) & (c <= t1)]
    if c.size < ncycles:
        raise MeasureError(f"{c.size} crossings of {level:g} in {ncycles} cycles: the reference does not switch")
    return c, np.interp(c, np.asarray(t, dtype=float), np.asarray(v, dtype=float))


def peak_to_peak(t, v, f0, t_stop, ncycles):
    """Largest minus smallest value of v in the window, on the simulator's own points and the window's ends."""
    t0, t1 = window(t, f0, t_stop, ncycles)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = v[(t > t0) & (t < t1)]
    y = np.concatenate((inside, np.interp([t0, t1], t, v)))
    return float(np.max(y) - np.min(y))


def worst(items, sense):
    """Pick the worst of (name, value) pairs: sense 'max' takes the largest value, 'min' the smallest."""
    items = list(items)
    if not items:
        raise MeasureError("nothing to pick the worst of")
    for name, val in items:
        if not math.isfinite(val):
            raise MeasureError(f"{name}: value {val} is not finite")
    if sense == "max":
        return max(items, key=lambda nv: nv[1])
    if sense == "min":
        return min(items, key=lambda nv: nv[1])
    raise MeasureError(f"sense {sense!r} is neither 'max' nor 'min'")
