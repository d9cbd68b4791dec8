"""The switch-gate drive from model_drive: one period of each gate, duty, driver power and the start from DRV_EN.

The gate waveform is the mean of the last `cycles` whole carrier cycles, sampled at `per_cycle` points a period
at phases (k + 1/2) / per_cycle from the carrier's rising edge at t = 0; the model replays it periodically.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from rawfile import RawError, read_raw, vectors  # noqa: E402
from rfmeasure import MeasureError, crossing, crossings, mean_power, resample_cycles  # noqa: E402

from model.benchdata import BenchDataError  # noqa: E402


class Drive:
    def __init__(self, f0, wave_p, wave_n):
        self.f0 = f0
        self.wave = {"p": np.asarray(wave_p, dtype=float), "n": np.asarray(wave_n, dtype=float)}
        self.per_cycle = self.wave["p"].size

    def gate(self, side, t):
        """Gate voltage of a side at time t (periodic, linear between samples)."""
        x = (t * self.f0 % 1.0) * self.per_cycle - 0.5
        k = int(np.floor(x))
        u = x - k
        w = self.wave[side]
        return w[k % self.per_cycle] * (1 - u) + w[(k + 1) % self.per_cycle] * u

    def duty(self, side, level):
        return float(np.mean(self.wave[side] > level))


def cycle_duties(t, v, level, t_from):
    """(rise times, duty of each whole cycle) of v at level, cycles starting at rising crossings after t_from."""
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    rises = rises[rises > t_from]
    starts, duties = [], []
    for a, c in zip(rises[:-1], rises[1:]):
        b = falls[(falls > a) & (falls < c)]
        if b.size != 1:
            continue
        starts.append(a)
        duties.append((b[0] - a) / (c - a))
    return np.array(starts), np.array(duties)


def settle_time(starts, duties, t_ref, points=0.02, tail=8, drift=0.003, span=24):
    """Time from t_ref to the start of the first cycle after which every cycle's duty lies within `points` of the
    final duty (the mean of the last `tail`); fails if the last `span` cycles drift from the `span` before."""
    if duties.size < 2 * span + tail:
        raise MeasureError(f"{duties.size} whole gate cycles after DRV_EN: too few to judge the start")
    final = float(np.mean(duties[-tail:]))
    if abs(np.mean(duties[-span:]) - np.mean(duties[-2 * span:-span])) > drift:
        raise MeasureError("the gate duty still drifts at the end of the drive bench")
    outside = np.nonzero(np.abs(duties - final) > points)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > duties.size - span:
        raise MeasureError("the gate duty settles too late in the drive bench to be judged")
    return float(starts[first] - t_ref), final


def from_raw(path, f0, vdd, cycles=20, per_cycle=256):
    """(Drive, figures) from model_drive's drive.raw; figures: pdrv_w (both sides), pin_w, t_drv_s (DRV_EN at
    the buffer's input to both gates' duty within 2 points of final), duty_p, duty_n."""
    if not os.path.exists(path):
        raise BenchDataError(f"{path}: no such file; the drive bench did not write it")
    try:
        plots = [p for p in read_raw(path) if p["names"] and p["names"][0] == "time"]
        if len(plots) != 1:
            raise BenchDataError(f"{path}: expected one transient plot, found {len(plots)}")
        t, gp, gn, en, v_sup, i_drv, v_inp, v_inn, i_inp, i_inn = vectors(
            plots[0], "time", "gp", "gn", "dren", "vdd", "i(vidrv)", "rfip", "rfin", "i(vinp)", "i(vinn)")
        t_stop = float(t[-1])
        half = vdd / 2
        t_en = crossing(t, en, half, True)
        waves = []
        for gate in (gp, gn):
            _, samples = resample_cycles(t, gate, f0, t_stop, cycles, per_cycle)
            waves.append(samples.reshape(cycles, per_cycle).mean(axis=0))
        # the grid of resample_cycles starts a whole number of periods after t = 0 only if t_stop is one
        phase = (t_stop * f0) % 1.0
        if min(phase, 1 - phase) > 1e-6:
            raise BenchDataError(f"{path}: the run ends {phase:.3f} of a period off the carrier's grid")
        starts = []
        finals = []
        for gate in (gp, gn):
            s, d = cycle_duties(t, gate, half, t_en)
            settle, final = settle_time(s, d, t_en)
            starts.append(settle)
            finals.append(final)
        figures = {
            "pdrv_w": mean_power(t, v_sup, i_drv, f0, t_stop, cycles),
            "pin_w": -mean_power(t, v_inp, i_inp, f0, t_stop, cycles) - mean_power(t, v_inn, i_inn, f0, t_stop, cycles),
            "t_drv_s": max(starts),
            "duty_p": finals[0],
            "duty_n": finals[1],
        }
    except (RawError, MeasureError) as e:
        raise BenchDataError(f"{path}: {e}") from None
    return Drive(f0, waves[0], waves[1]), figures
