"""The wake-up envelope: VCG and VBB charging through pa_cgbias, and the sequencer's timing (rtl/pa_seq.sv).

Each bias node is a first-order path from its power-down value v0: while FC is high the fast path drives it toward
v_fast with time constant tau_fast, and otherwise the slow divider toward v_final with tau_slow:
    v(t) = v_fast  + (v0   - v_fast)  exp(-t / tau_fast),              0 <= t <= t_w
    v(t) = v_final + (v(t_w) - v_final) exp(-(t - t_w) / tau_slow),    t > t_w
Each tau is the time to 63.2 % of the way from v0 to the settled value in model_wake's copy with the window
(fast) or without it (slow). The sequencer counts REFCLK falls: EN passes a two-flop synchroniser, FAST begins on
the third fall after EN (EN just after a fall, the worst phase), BIAS_ON and FC rise there; FC stays high for WCNT
cycles; RUN (DRV_EN) begins WCNT cycles after FAST's start if WCNT >= MIN_FAST, else N_SLOW cycles after;
READY rises on the REFCLK rise 2.5 cycles after DRV_EN. The output counts as up when the drivers' duty has settled (t_drv after
DRV_EN) and both bias nodes are within 2 % of their final values, whichever is later.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from rawfile import RawError, read_raw, vectors  # noqa: E402
from rfmeasure import MeasureError, crossing  # noqa: E402

from model.benchdata import BenchDataError  # noqa: E402

SYNC_FALLS = 3          # two synchroniser flops, then the fall that enters FAST
READY_CYCLES = 2.5      # READY after DRV_EN (a REFCLK rise)
BIAS_BAND = 0.02        # bias within 2 % of final


class Path:
    def __init__(self, v0, v_fast, tau_fast, v_final, tau_slow):
        if not (tau_fast > 0 and tau_slow > 0):
            raise ValueError(f"time constants {tau_fast!r}, {tau_slow!r} must be positive")
        self.v0, self.v_fast, self.tau_fast, self.v_final, self.tau_slow = v0, v_fast, tau_fast, v_final, tau_slow

    def value(self, t, t_w):
        """v(t) from BIAS_ON rising, with FC high for the first t_w (0: no window)."""
        t = np.asarray(t, dtype=float)
        v_w = self.v_fast + (self.v0 - self.v_fast) * math.exp(-t_w / self.tau_fast) if t_w > 0 else self.v0
        during = self.v_fast + (self.v0 - self.v_fast) * np.exp(-np.minimum(t, t_w) / self.tau_fast)
        after = self.v_final + (v_w - self.v_final) * np.exp(-np.maximum(t - t_w, 0.0) / self.tau_slow)
        return np.where(t <= t_w, during, after)

    def time_within(self, band, t_w):
        """First time from BIAS_ON rising after which v stays within band * v_final of v_final."""
        tol = band * abs(self.v_final)
        v_w = float(self.value(t_w, t_w))
        if abs(v_w - self.v_final) <= tol:
            # inside by the window's end: the first instant inside during the window, if the fast target is
            if t_w > 0 and abs(self.v_fast - self.v_final) < tol:
                gap = abs(self.v0 - self.v_fast)
                need = tol - abs(self.v_fast - self.v_final)
                return 0.0 if gap <= need else self.tau_fast * math.log(gap / need)
            return t_w
        return t_w + self.tau_slow * math.log(abs(v_w - self.v_final) / tol)


def time_constant(t, v, t0, v0, v_end):
    """Time from t0 for v to go 63.2 % of the way from v0 to v_end."""
    level = v0 + (1 - math.exp(-1)) * (v_end - v0)
    return crossing(t, v, level, rising=v_end > v0, after=t0) - t0


def paths_from_raw(path, vdd, window_s):
    """{'vcg': Path, 'vbb': Path} from model_wake's wake.raw (window copy a, slow copy b)."""
    if not os.path.exists(path):
        raise BenchDataError(f"{path}: no such file; the wake bench did not write it")
    try:
        plots = [p for p in read_raw(path) if p["names"] and p["names"][0] == "time"]
        if len(plots) != 1:
            raise BenchDataError(f"{path}: expected one transient plot, found {len(plots)}")
        t, on, vcga, vbba, vcgb, vbbb = vectors(plots[0], "time", "on", "vcga", "vbba", "vcgb", "vbbb")
        t_on = crossing(t, on, vdd / 2, True)
        out = {}
        for name, fast, slow in (("vcg", vcga, vcgb), ("vbb", vbba, vbbb)):
            t_w = t_on + window_s
            v0 = float(np.interp(t_on, t, fast))
            v_fast = float(np.interp(t_w, t, fast))
            v_final = float(slow[-1])
            for label, wave, t_end, v_end in (("window", fast, t_w, v_fast), ("slow", slow, t[-1], v_final)):
                late = float(np.interp(t_end - 0.1 * (t_end - t_on), t, wave))
                if abs(late - v_end) > 0.005 * abs(v_end):
                    raise BenchDataError(f"{path}: {name} has not settled by the end of the {label} run "
                                         f"({late:.4g} -> {v_end:.4g} V over its last tenth)")
            tau_fast = time_constant(t, fast, t_on, v0, v_fast)
            tau_slow = time_constant(t, slow, t_on, float(np.interp(t_on, t, slow)), v_final)
            out[name] = Path(v0, v_fast, tau_fast, v_final, tau_slow)
    except (RawError, MeasureError) as e:
        raise BenchDataError(f"{path}: {e}") from None
    return out


def sequencer(rtl_text):
    """MIN_FAST and N_SLOW of pa_seq as the RTL sets them."""
    found = {}
    for name in ("MIN_FAST", "N_SLOW"):
        match = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", rtl_text)
        if not match:
            raise BenchDataError(f"pa_seq: no parameter {name}")
        found[name] = int(match[1])
    return found["MIN_FAST"], found["N_SLOW"]


def timing(wcnt, t_ref, min_fast, n_slow):
    """(t_fast, t_window, t_run, t_ready) from EN rising for count wcnt, REFCLK period t_ref."""
    t_fast = SYNC_FALLS * t_ref
    n_run = wcnt if wcnt >= min_fast else n_slow
    return t_fast, wcnt * t_ref, t_fast + n_run * t_ref, t_fast + (n_run + READY_CYCLES) * t_ref


def wake_time(wcnt, t_ref, min_fast, n_slow, paths, t_drv):
    """EN rising to the output up: max(RUN + t_drv, both bias nodes within 2 %)."""
    t_fast, t_w, t_run, _ = timing(wcnt, t_ref, min_fast, n_slow)
    t_bias = max(p.time_within(BIAS_BAND, t_w) for p in paths.values())
    return max(t_run + t_drv, t_fast + t_bias)
