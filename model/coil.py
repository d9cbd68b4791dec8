"""A lumped coil of inductance L and quality factor Q at f0 (design/coil.spice): series loss R0 = w0 L / Q."""
import math

import numpy as np


class Coil:
    def __init__(self, name, inductance, q, f0, kdc=1.0):
        if not (inductance > 0 and q > 0 and f0 > 0):
            raise ValueError(f"coil {name}: L {inductance!r}, Q {q!r} and f0 {f0!r} must be positive")
        if kdc != 1:
            # kdc < 1 is design/coil.spice's ladder (a lower DC resistance); the model has the series form only
            raise ValueError(f"coil {name}: kdc = {kdc:g}; the model holds kdc = 1 only (R the same at DC as at f0)")
        self.name = name
        self.inductance = inductance
        self.q = q
        self.f0 = f0

    @property
    def r0(self):
        """Series resistance at f0: R0 = w0 L / Q."""
        return 2 * math.pi * self.f0 * self.inductance / self.q

    def loss(self, current):
        """Power lost for a current sampled uniformly over whole periods: R0 mean(i^2) (kdc = 1: R0 at DC too)."""
        current = np.asarray(current, dtype=float)
        if current.size == 0:
            raise ValueError(f"coil {self.name}: no current samples")
        return self.r0 * float(np.mean(current * current))
