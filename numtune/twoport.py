"""Stability factors and the simultaneous conjugate match of a two-port, from its S-parameters."""

import numpy as np

Z0 = 50.0


def as_sparameters(s):
    """S-parameters as a complex array of shape (2, 2) or (n, 2, 2); anything else is an error."""
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"S-parameters must be complex numbers: {error}") from None
    if s.shape[-2:] != (2, 2) or s.ndim not in (2, 3):
        raise ValueError(f"S-parameters must have shape (2, 2) or (n, 2, 2), not {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold a value that is not finite")
    return s


def from_polar(magnitudes, degrees):
    """A (2, 2) S matrix from magnitudes and angles in degrees, each given as [[S11, S12], [S21, S22]]."""
    magnitudes, degrees = np.asarray(magnitudes, dtype=float), np.asarray(degrees, dtype=float)
    if magnitudes.shape != (2, 2) or degrees.shape != (2, 2):
        raise ValueError("magnitudes and angles must each be 2 by 2")
    return as_sparameters(magnitudes * np.exp(1j * np.radians(degrees)))


def stability(s):
    """Delta, K, B1, B2, C1 and C2 (Eq. 1 to 6 of the Gomez and De Leon paper), per frequency."""
    s = as_sparameters(s)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return {
        "delta": delta,
        "k": k,
        "b1": 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2,
        "b2": 1 + abs(s22) ** 2 - abs(s11) ** 2 - abs(delta) ** 2,
        "c1": s11 - delta * np.conj(s22),
        "c2": s22 - delta * np.conj(s11),
    }


def worst_stability(s):
    """Lowest K and highest |delta| over the frequencies of s, with the index of each."""
    factors = stability(s)
    k, delta = np.atleast_1d(factors["k"]), np.atleast_1d(abs(factors["delta"]))
    return {"k_min": float(k.min()), "k_at": int(k.argmin()), "delta_max": float(delta.max()), "delta_at": int(delta.argmax())}


def simultaneous_match(s):
    """Source and load reflection coefficients of the simultaneous conjugate match (Eq. 16, 17).

    The root with the minus sign is the passive one when B is positive, which holds for every
    unconditionally stable two-port, so a two-port that is not is refused.
    """
    s = as_sparameters(s)
    if s.ndim != 2:
        raise ValueError("the match is computed at one frequency")
    f = stability(s)
    if not (f["k"] > 1 and abs(f["delta"]) < 1):
        raise ValueError(f"the two-port is not unconditionally stable (K {f['k']:.4f}, |delta| {abs(f['delta']):.4f})")
    gamma_g = (f["b1"] - np.sqrt(f["b1"] ** 2 - 4 * abs(f["c1"]) ** 2)) / (2 * f["c1"])
    gamma_l = (f["b2"] - np.sqrt(f["b2"] ** 2 - 4 * abs(f["c2"]) ** 2)) / (2 * f["c2"])
    return complex(gamma_g), complex(gamma_l)


def impedance(gamma, z0=Z0):
    """Impedance of a reflection coefficient (Eq. 18, 19)."""
    return z0 * (1 + gamma) / (1 - gamma)


def reflection(z, z0=Z0):
    return (z - z0) / (z + z0)


def maximum_available_gain(s):
    """MAG = |S21/S12| (K - sqrt(K^2 - 1)), as a power ratio."""
    s = as_sparameters(s)
    k = stability(s)["k"]
    if np.any(k <= 1):
        raise ValueError("maximum available gain needs K above 1")
    return abs(s[..., 1, 0] / s[..., 0, 1]) * (k - np.sqrt(k ** 2 - 1))


def db(power_ratio):
    return 10 * np.log10(power_ratio)


def abcd(s, z0=Z0):
    """The ABCD matrix of a two-port from its S-parameters at one frequency."""
    s = as_sparameters(s)
    if s.ndim != 2:
        raise ValueError("the ABCD matrix is taken at one frequency")
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    if s21 == 0:
        raise ValueError("S21 is zero, so the two-port has no ABCD matrix")
    return np.array([[((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21), z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)],
                     [((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0), ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)]])


def transducer_gain(chain, z_source, r_load=Z0):
    """P_load / P_available of a source z_source driving the ABCD chain into r_load."""
    (a, b), (c, d) = np.asarray(chain, dtype=complex)
    z_source = complex(z_source)
    if z_source.real <= 0 or r_load <= 0:
        raise ValueError("the source and the load need a positive resistance")
    return 4 * z_source.real * r_load / abs(a * r_load + b + z_source * (c * r_load + d)) ** 2
