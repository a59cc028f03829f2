# ============================================================================
# loopdesign.py      Continuous-time design of the charge-pump loop
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass
class Loop:
    icp: float = 100e-6         # A
    kvco: float = 150e6         # Hz/V
    ndiv: int = 32
    r1: float = 13e3
    c1: float = 56e-12
    c2: float = 1.5e-12
    r3: float = 2.7e3
    c3: float = 1.5e-12         # total on vtune, varactors included

    # ------------------------------------------------------------------------
    # Filter
    # ------------------------------------------------------------------------

    def impedance(self, f):
        """vtune over pump current, in ohms, at frequency f."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        admittance = s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)) \
            + 1 / (self.r3 + 1 / (s * self.c3))
        return 1 / admittance / (1 + s * self.r3 * self.c3)

    def zero_hz(self):
        return 1 / (2 * math.pi * self.r1 * self.c1)

    def poles_hz(self):
        """The two non-zero poles of the filter, ascending."""
        r1, c1, c2, r3, c3 = self.r1, self.c1, self.c2, self.r3, self.c3
        # denominator of vtune/i after the integrator: a s^2 + b s + 1
        a = r1 * c1 * r3 * c2 * c3 / (c1 + c2 + c3)
        b = (r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)) / (c1 + c2 + c3)
        roots = np.roots([a, b, 1.0])
        return sorted(abs(roots) / (2 * math.pi))

    # ------------------------------------------------------------------------
    # Loop
    # ------------------------------------------------------------------------

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.ndiv * s)

    def crossover_hz(self):
        return brentq(lambda f: abs(self.open_loop(f)) - 1.0, 1e3, 1e9)

    def phase_margin_deg(self):
        return 180.0 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def bandwidth_hz(self):
        """-3 dB frequency of the reference-to-output phase transfer."""
        grid = np.logspace(3, 9, 4000)
        level = np.abs(self.closed_loop(grid))
        below = np.nonzero(level < 1 / math.sqrt(2))[0]
        start = grid[below[0] - 1]
        return brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), start, grid[below[0]])

    def peaking_db(self):
        grid = np.logspace(3, 9, 4000)
        return 20 * math.log10(np.abs(self.closed_loop(grid)).max())
