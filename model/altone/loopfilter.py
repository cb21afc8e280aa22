"""Third-order passive loop filter as an exact network."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopFilter:
    r1: float = 8.5e3
    c1: float = 15e-12
    c2: float = 0.3e-12
    r3: float = 5e3
    c3: float = 0.1e-12

    def scaled(self, rscale, cscale):
        return LoopFilter(self.r1 * rscale, self.c1 * cscale, self.c2 * cscale, self.r3 * rscale, self.c3 * cscale)

    def input_impedance(self, s):
        """Pump node voltage per unit pump current."""
        zero_branch = self.r1 + 1 / (s * self.c1)
        pole_branch = self.r3 + 1 / (s * self.c3)
        return 1 / (1 / zero_branch + s * self.c2 + 1 / pole_branch)

    def transimpedance(self, s):
        """Control voltage at the oscillator per unit pump current: Z(s) = V(out) / I(in)."""
        divider = (1 / (s * self.c3)) / (self.r3 + 1 / (s * self.c3))
        return self.input_impedance(s) * divider
