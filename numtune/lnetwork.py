"""L-network synthesis between a resistive termination and a wanted impedance."""

import math
from dataclasses import dataclass

Z0 = 50.0


@dataclass(frozen=True)
class LNetwork:
    """Series and shunt reactances in ohms.

    shunt_side is "termination" when the shunt element sits across the resistive termination,
    and "device" when it sits across the two-port, which is the order that a wanted resistance
    above the termination's needs.
    """
    series: float
    shunt: float
    shunt_side: str

    def presented(self, r0=Z0):
        """The impedance that the network shows the two-port with r0 behind it."""
        if self.shunt_side == "termination":
            z = parallel(r0, 1j * self.shunt)
            return z + 1j * self.series
        return parallel(r0 + 1j * self.series, 1j * self.shunt)


def parallel(a, b):
    """a in parallel with b, where an open (infinite) element leaves a alone."""
    if isinstance(b, complex) and math.isinf(b.imag):
        return a
    return a * b / (a + b)


def synthesise(z_wanted, r0=Z0):
    """Both L-networks that show z_wanted to the two-port from a termination r0.

    The shunt element goes across the larger of the two resistances. For a wanted resistance
    below r0 this is the form of Eq. 22 to 35 of the Gomez and De Leon paper.
    """
    z_wanted = complex(z_wanted)
    if not (math.isfinite(z_wanted.real) and math.isfinite(z_wanted.imag)) or z_wanted.real <= 0:
        raise ValueError(f"an L-network needs a wanted impedance with a positive real part, not {z_wanted}")
    resistance, reactance = z_wanted.real, z_wanted.imag
    if resistance <= r0:
        q = quality(r0, resistance)
        if q == 0:
            return [LNetwork(reactance, math.inf, "termination")]
        return [LNetwork(reactance - sign * resistance * q, sign * r0 / q, "termination") for sign in (1, -1)]
    conductance = (1 / z_wanted).real
    susceptance = (1 / z_wanted).imag
    solutions = []
    for sign in (1, -1):
        series = sign * math.sqrt(max(r0 / conductance - r0 ** 2, 0.0))
        remaining = -series / (r0 ** 2 + series ** 2) - susceptance
        shunt = math.inf if remaining == 0 else 1 / remaining
        solutions.append(LNetwork(series, shunt, "device"))
    return solutions


def quality(r_high, r_low):
    """The loaded Q of an L-section between two resistances."""
    return math.sqrt(r_high / r_low - 1)


def element(reactance, frequency):
    """('L', henry) for a positive reactance, ('C', farad) for a negative one."""
    omega = 2 * math.pi * frequency
    if reactance > 0:
        return "L", reactance / omega
    return "C", -1 / (omega * reactance)
