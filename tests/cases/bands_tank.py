import dataclasses
import math

import numpy as np

INDUCTANCE = 2.5e-9
CODE_CAPACITANCE = 40e-15
RESISTANCE = 330.0
GM_INPUT = 40e-3
GM_FEEDBACK = 0.5 / RESISTANCE
SOURCE = 50.0


@dataclasses.dataclass(frozen=True)
class Tank:
    base: float = 1.65e-12  # 2.1 GHz centre near code 14.3, 2.4 GHz centre near code 1.2

    def capacitance(self, code):
        return self.base + code * CODE_CAPACITANCE

    def resonance(self, code):
        return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * self.capacitance(code)))

    def impedance(self, code, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        admittance = 1 / RESISTANCE + 1j * omega * self.capacitance(code) + 1 / (1j * omega * INDUCTANCE)
        return 1 / admittance

    def input_impedance(self, code, frequency):
        return 1 / (GM_INPUT * (1 - GM_FEEDBACK * self.impedance(code, frequency)))

    def response(self, code, frequency):
        z_in = self.input_impedance(code, frequency)
        s11 = (z_in - SOURCE) / (z_in + SOURCE)
        gain = GM_INPUT * np.abs(self.impedance(code, frequency))
        return 20 * np.log10(np.abs(s11)), 20 * np.log10(gain)
