"""Measurements against signals with a known answer."""
import math

import numpy as np
import pytest

from rfmeasure import (MeasureError, crossing, cycle_power, harmonic_powers_dbm, harmonics, mean_power,
                       settle_time, worst)

F0 = 2.4e9
T = 1 / F0


def square(t, amp=1.0, duty=0.5, offset=0.0):
    ph = (t * F0) % 1.0
    return np.where(ph < duty, amp, -amp) + offset


def uneven_time(ncyc, n=20000, seed=1):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, ncyc * T, n))
    return np.concatenate(([0.0], t, [ncyc * T]))


def test_square_wave_harmonic_powers():
    # +-1 V square wave into 50 ohm: odd harmonics 4/(pi k), even ones zero
    t = np.linspace(0, 12 * T, 12 * 4096 + 1)
    v = square(t)
    p = harmonic_powers_dbm(t, v, F0, 12 * T, 10, 50.0, nharm=3)
    expect1 = 10 * math.log10((4 / math.pi) ** 2 / 2 / 50 / 1e-3)          # 11.07 dBm
    expect3 = 10 * math.log10((4 / (3 * math.pi)) ** 2 / 2 / 50 / 1e-3)    # 1.53 dBm
    assert p[0] == pytest.approx(expect1, abs=0.02)     # a factor of 2 in power is 3 dB
    assert p[2] == pytest.approx(expect3, abs=0.05)
    assert p[1] < p[0] - 50                              # no second harmonic in a 50 % square wave


def test_duty_gives_second_harmonic_and_mean_sign():
    t = np.linspace(0, 10 * T, 10 * 4096 + 1)
    v = square(t, amp=0.5, duty=0.25, offset=0.5)       # 0/1 V pulse, 25 % high
    a = harmonics(t, v, F0, 10 * T, 10, nharm=2)
    assert a[0] == pytest.approx(0.25, abs=2e-3)         # mean is +0.25 V, not -0.25 V
    assert a[1] == pytest.approx(2 / math.pi * math.sin(math.pi * 0.25), rel=5e-3)
    assert a[2] == pytest.approx(1 / math.pi * math.sin(math.pi * 0.5), rel=5e-3)


def test_uneven_samples_as_ngspice_writes_them():
    t = uneven_time(11)
    v = 0.3 * np.sin(2 * math.pi * F0 * t)
    p = harmonic_powers_dbm(t, v, F0, 11 * T, 10, 50.0, nharm=1)
    assert p[0] == pytest.approx(10 * math.log10(0.09 / 100 / 1e-3), abs=0.02)


def test_power_sign():
    t = np.linspace(0, 5 * T, 5 * 2048 + 1)
    v = np.cos(2 * math.pi * F0 * t)
    assert mean_power(t, v, 0.01 * v, F0, 5 * T, 5) == pytest.approx(0.005, rel=1e-3)
    assert mean_power(t, v, -0.01 * v, F0, 5 * T, 5) == pytest.approx(-0.005, rel=1e-3)


def test_window_outside_run_fails():
    t = np.linspace(0, 5 * T, 1001)
    with pytest.raises(MeasureError):
        harmonics(t, np.zeros_like(t), F0, 6 * T, 3)
    with pytest.raises(MeasureError):
        harmonics(t, np.zeros_like(t), F0, 5 * T, 6)


def test_crossing_edges():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 3e-9, 0.0, 1.0) * np.where(t < 7e-9, 1.0, 0.0)
    assert crossing(t, v, 0.5, rising=True) == pytest.approx(3e-9, abs=1e-11)
    assert crossing(t, v, 0.5, rising=False) == pytest.approx(7e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.5, rising=True, after=4e-9)


def test_cycle_power_and_settle():
    # envelope: off until 100 ns, then a linear ramp of amplitude to 1 V at 200 ns, flat to 400 ns
    t = np.linspace(0, 400e-9, 400 * 200 + 1)
    amp = np.clip((t - 100e-9) / 100e-9, 0, 1)
    v = amp * np.sin(2 * math.pi * F0 * t)
    ends, p = cycle_power(t, v, F0, 50e-9, 400e-9, 50.0)
    assert p[-1] == pytest.approx(0.01, rel=1e-3)       # 1 V peak into 50 ohm: 10 mW
    # within 1 dB once amp >= 10**(-1/20) = 0.891: at 189.1 ns, i.e. 139.1 ns after a reference at 50 ns
    w = settle_time(ends, p, 50e-9, 0.01, tol_db=1.0)
    assert w == pytest.approx(139.1e-9, abs=0.5e-9)


def test_settle_fails_when_not_settled_or_never_off():
    ends = np.arange(1, 11) * T
    with pytest.raises(MeasureError):
        settle_time(ends, np.array([1.0] * 9 + [0.1]), 0.0, 1.0)
    with pytest.raises(MeasureError):
        settle_time(ends, np.ones(10), 0.0, 1.0)


@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 3.0), ("c", -5.0)], [("c", -5.0), ("b", 3.0), ("a", 1.0)]])
def test_worst_in_both_orders(items):
    assert worst(items, "max") == ("b", 3.0)
    assert worst(items, "min") == ("c", -5.0)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([("a", float("nan"))], "max")
    with pytest.raises(MeasureError):
        worst([("a", 1.0)], "largest")
