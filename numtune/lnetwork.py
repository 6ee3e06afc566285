"""L-networks between a resistive termination and a wanted impedance, lossless and lossy."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from numtune.twoport import transducer_gain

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


def series_abcd(z):
    return [[1, z], [0, 1]]


def shunt_abcd(y):
    return [[1, 0], [y, 1]]


@dataclass(frozen=True)
class LossyOutput:
    """A shunt coil across the device and a series capacitor to the load, with their losses.

    The coil is L with a series resistance of omega L / Q; the capacitor has a series resistance
    and a plate capacitance on the load side. Losses are fractions of the power that enters the
    network.
    """
    inductance: float
    capacitance: float
    gain: float
    coil_loss: float
    capacitor_loss: float


def coil_impedance(inductance, frequency, coil_q):
    """L with a series resistance of omega L / Q."""
    omega = 2 * math.pi * frequency
    return complex(omega * inductance / coil_q, omega * inductance)


def output_chain(inductance, capacitance, frequency, coil_q, capacitor_esr=0.0, plate=0.0, oxide=0.0):
    """ABCD of the shunt coil (with oxide capacitance of oxide farad per henry on the device side),
    the series capacitor and its plate capacitance."""
    omega = 2 * math.pi * frequency
    coil = coil_impedance(inductance, frequency, coil_q)
    capacitor = complex(capacitor_esr, -1 / (omega * capacitance))
    return (np.array(shunt_abcd(1 / coil + 1j * omega * oxide * inductance), dtype=complex)
            @ np.array(series_abcd(capacitor), dtype=complex) @ np.array(shunt_abcd(1j * omega * plate), dtype=complex))


def output_losses(inductance, capacitance, frequency, coil_q, capacitor_esr=0.0, plate=0.0, r_load=Z0):
    """(coil, capacitor) loss as fractions of the power into the network, for 1 V across the load."""
    omega = 2 * math.pi * frequency
    coil = coil_impedance(inductance, frequency, coil_q)
    load_current = 1 / r_load
    capacitor_current = load_current + 1j * omega * plate
    drain = 1 + capacitor_current * complex(capacitor_esr, -1 / (omega * capacitance))
    coil_power = abs(drain / coil) ** 2 * coil.real / 2
    capacitor_power = abs(capacitor_current) ** 2 * capacitor_esr / 2
    load_power = 1 / (2 * r_load)
    total = coil_power + capacitor_power + load_power
    return coil_power / total, capacitor_power / total


def lossy_output(device_abcd, z_source, frequency, coil_q, capacitor_esr=0.0, plate=0.0, r_load=Z0, start=None, oxide=0.0):
    """The shunt coil and series capacitor that give the most power into r_load.

    With lossy elements the conjugate match is not the most efficient network ("Globally optimal
    impedance transformation with lossy passives", Section II), so the transducer gain of the
    whole chain is maximised directly. start is a first guess (henry, farad).
    """
    if not (coil_q > 0 and math.isfinite(coil_q)) or capacitor_esr < 0 or plate < 0 or oxide < 0:
        raise ValueError("the coil needs a finite positive Q, and the capacitor's losses must not be negative")
    device_abcd = np.asarray(device_abcd, dtype=complex)
    if device_abcd.shape != (2, 2) or not np.all(np.isfinite(device_abcd)):
        raise ValueError("the device needs a finite 2 by 2 ABCD matrix")
    omega = 2 * math.pi * frequency

    def loss(logs):
        inductance, capacitance = math.exp(logs[0]), math.exp(logs[1])
        chain = device_abcd @ output_chain(inductance, capacitance, frequency, coil_q, capacitor_esr, plate, oxide)
        return -transducer_gain(chain, z_source, r_load)

    # a coarse grid first, since the gain has one ridge in L and C
    inductances = np.geomspace(0.5 / omega, 2000 / omega, 60)
    capacitances = np.geomspace(1 / (2000 * omega), 1 / (0.5 * omega), 60)
    best, inductance, capacitance = min((loss((math.log(l), math.log(c))), l, c) for l in inductances for c in capacitances)
    if start is not None and loss((math.log(start[0]), math.log(start[1]))) < best:
        inductance, capacitance = start
    found = optimize.minimize(loss, (math.log(inductance), math.log(capacitance)), method="Nelder-Mead",
                              options={"xatol": 1e-6, "fatol": 1e-12, "maxiter": 4000})
    inductance, capacitance = math.exp(found.x[0]), math.exp(found.x[1])
    coil_loss, capacitor_loss = output_losses(inductance, capacitance, frequency, coil_q, capacitor_esr, plate, r_load)
    return LossyOutput(inductance, capacitance, -found.fun, coil_loss, capacitor_loss)


# Board network at the source: a shunt element to ground at the 50 ohm side, then the series coil

def board_coil(inductance, frequency, coil_q, q_frequency=2.6e9):
    """A board coil as spice/coils.spice has it: L with the series resistance that gives Q at q_frequency."""
    return complex(2 * math.pi * q_frequency * inductance / coil_q, 2 * math.pi * frequency * inductance)


def shunt_impedance(shunt, frequency, coil_q=math.inf, shunt_kind="L"):
    """A board coil of shunt henry, or a lossless capacitor of shunt farad."""
    if shunt_kind == "L":
        return board_coil(shunt, frequency, coil_q)
    if shunt_kind == "C":
        return 1 / (2j * math.pi * frequency * shunt)
    raise ValueError(f"a shunt element is 'L' or 'C', not {shunt_kind!r}")


def source_impedance(shunt, series, frequency, coil_q=math.inf, shunt_kind="L", r0=Z0):
    """The impedance that a shunt element (henry or farad) across r0, then a series coil, shows the die."""
    return parallel(complex(r0), shunt_impedance(shunt, frequency, coil_q, shunt_kind)) + board_coil(series, frequency, coil_q)


def source_reflection(shunt, series, z_die, frequency, coil_q=math.inf, shunt_kind="L", r0=Z0):
    """S11 at the 50 ohm source with the network ahead of a die of impedance z_die."""
    z = parallel(shunt_impedance(shunt, frequency, coil_q, shunt_kind), board_coil(series, frequency, coil_q) + z_die)
    return (z - r0) / (z + r0)


def conjugate_source(z_wanted, frequency, shunt_kind="L", r0=Z0):
    """(shunt, series) in henry or farad and henry: the lossless L-network with its shunt element at
    the source side that shows z_wanted, for a wanted resistance under r0. None if no such network
    has a series coil."""
    for one in synthesise(z_wanted, r0):
        if one.shunt_side != "termination" or one.series <= 0 or math.isinf(one.shunt):
            continue
        kind, value = element(one.shunt, frequency)
        if kind == shunt_kind:
            return value, element(one.series, frequency)[1]
    return None


def fit_source(z_dies, frequencies, start, coil_q=math.inf, shunt_kind="L", r0=Z0):
    """(shunt, series, worst abs(S11)): the network of fixed parts whose worst S11 over the dies'
    frequencies is least, from a start (shunt, series). The dies' impedances are given per frequency."""
    points = list(zip(z_dies, frequencies))

    def worst(logs):
        shunt, series = math.exp(logs[0]), math.exp(logs[1])
        return max(abs(source_reflection(shunt, series, z, f, coil_q, shunt_kind, r0)) for z, f in points)

    found = optimize.minimize(worst, (math.log(start[0]), math.log(start[1])), method="Nelder-Mead",
                              options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 4000})
    return math.exp(found.x[0]), math.exp(found.x[1]), float(found.fun)
