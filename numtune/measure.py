"""Figures of merit from what the benches simulate."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


def finite(name, value):
    value = np.asarray(value)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} is missing or not finite")
    return value


def noise_figure_db(s21, output_density):
    """Noise figure of a two-port between 50 ohm ports, at one frequency.

    output_density is the rms output noise in V/sqrt(Hz) of the two-port's own devices, with
    noiseless port resistances, as ngspice's .noise gives it. The source adds k T0 Z0 |S21|^2
    at the output: 4 k T0 Z0 from a 290 K source, through half of S21 to the output voltage.
    """
    s21, density = complex(finite("S21", s21)), float(finite("output noise", output_density))
    if density < 0:
        raise ValueError("output noise density must not be negative")
    if abs(s21) == 0:
        raise ValueError("S21 is zero, so no noise figure exists")
    source = BOLTZMANN * T0 * Z0 * abs(s21) ** 2
    return 10 * math.log10(1 + density ** 2 / source)


def db20(value):
    return 20 * math.log10(abs(complex(finite("value", value))))
