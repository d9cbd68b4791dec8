"""The stack's switch: drain current I(Vds, Vg) and off-state drain capacitance C(Vds), tables from model_switch.

I is tabulated on a uniform grid of drain voltage for each gate level (bilinear between them). The off-state drain
is its impedance at f0 in series form, Z = Rs + 1/(j w C(Vds)): C against drain voltage, and Rs (the drain
wiring, the p-well's spreading resistance and the cascode's channel in series with the capacitance) one value, at
Vds = VDD, the drain's mean. The charge is the integral of C, Q(V) = integral from 0 to V of C, exact for C linear
between points. Outside the drain grid both extend with their end segments; the gate is held inside its grid.
"""
import numpy as np


class TableError(Exception):
    pass


def _uniform(grid, what):
    grid = np.asarray(grid, dtype=float)
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise TableError(f"{what}: grid of {grid.size} points is not increasing")
    step = np.diff(grid)
    if np.max(np.abs(step - step[0])) > 1e-6 * abs(step[0]):
        raise TableError(f"{what}: grid is not uniform")
    return grid, float(step[0])


class Switch:
    def __init__(self, vd, vg, current, vc, cap, r_series=0.0):
        """vd: drain grid (V); vg: gate levels (V); current[k, j] at vg[k], vd[j] (A, into the drain);
        vc, cap: drain voltages (V) and the off-state drain capacitance there (F); r_series: its series R (ohm)."""
        if not r_series >= 0:
            raise TableError(f"drain series resistance {r_series!r} is negative")
        self.r_series = r_series
        self.vd, self.dvd = _uniform(vd, "switch drain voltage")
        self.vg, self.dvg = _uniform(vg, "switch gate level")
        self.current_table = np.asarray(current, dtype=float)
        if self.current_table.shape != (self.vg.size, self.vd.size):
            raise TableError(f"switch current table is {self.current_table.shape}, not {(self.vg.size, self.vd.size)}")
        self.vc = np.asarray(vc, dtype=float)
        self.cap_table = np.asarray(cap, dtype=float)
        if self.vc.size < 2 or np.any(np.diff(self.vc) <= 0) or self.cap_table.shape != self.vc.shape:
            raise TableError("drain capacitance table: voltages not increasing or sizes differ")
        if np.any(self.cap_table <= 0):
            raise TableError("drain capacitance table holds a value that is not positive")
        slope = np.diff(self.cap_table) / np.diff(self.vc)
        self._slope = slope
        # charge at each table point from 0 V
        q = np.concatenate(([0.0], np.cumsum(0.5 * (self.cap_table[1:] + self.cap_table[:-1]) * np.diff(self.vc))))
        self._q = q - self._charge_from(q, 0.0)

    # ---- drain current ----
    def current(self, vd, vg):
        """(I, dI/dVd) at drain vd and gate vg, bilinear in the table."""
        x = (vd - self.vd[0]) / self.dvd
        j = min(max(int(np.floor(x)), 0), self.vd.size - 2)
        u = x - j
        y = (min(max(vg, self.vg[0]), self.vg[-1]) - self.vg[0]) / self.dvg
        k = min(int(np.floor(y)), self.vg.size - 2)
        w = y - k
        t = self.current_table
        i0 = t[k, j] + u * (t[k, j + 1] - t[k, j])
        i1 = t[k + 1, j] + u * (t[k + 1, j + 1] - t[k + 1, j])
        g0 = (t[k, j + 1] - t[k, j]) / self.dvd
        g1 = (t[k + 1, j + 1] - t[k + 1, j]) / self.dvd
        return i0 + w * (i1 - i0), g0 + w * (g1 - g0)

    def on_resistance(self, vd, vg):
        """Vds / I at one point: the stack's resistance."""
        i, _ = self.current(vd, vg)
        return vd / i

    # ---- drain capacitance ----
    def _segment(self, v):
        return min(max(int(np.searchsorted(self.vc, v, side="right")) - 1, 0), self.vc.size - 2)

    def cap(self, v):
        j = self._segment(v)
        return self.cap_table[j] + self._slope[j] * (v - self.vc[j])

    def _charge_from(self, q, v):
        j = self._segment(v)
        d = v - self.vc[j]
        return q[j] + self.cap_table[j] * d + 0.5 * self._slope[j] * d * d

    def charge(self, v):
        return self._charge_from(self._q, v)
