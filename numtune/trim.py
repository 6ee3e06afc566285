"""Production trim of numtune: the bias code and one cap code per band of a die, from its tester measurement.

The tester measures each die once at 27 C and 1.8 V with the trim register at its reset codes and
hands over one JSON object (a mapping when called from Python), for example

    {"die": "wafer 3, x 12, y 7",
     "supply_ma": 5.58,
     "s11": {"2.45e9": {"re": -0.102, "im": 0.214},
             "2.60e9": {"db": -14.2, "deg": 35.0},
             "2.75e9": {"re": 0.051, "im": -0.310}}}

| key | content |
|---|---|
| supply_ma | supply current in mA, within 50% to 200% of the trim target |
| s11 | exactly 2.45, 2.60 and 2.75 GHz, keyed by the frequency in Hz |
| s11 point | either re and im, or db (20 log10 abs(S11)) and deg, with abs(S11) at most 1 |
| die | optional label, printed back |

Any other key, a missing one, a text where a number belongs, NaN or infinity is refused with a
MeasurementError that names the field.
"""

import argparse
import importlib
import json
import math
import numbers
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from numtune.design import BAND_CENTRES, BAND_CHANNELS, BAND_EDGES, RESET_CODES, SUPPLY_TARGET

FREQUENCIES = (2.45e9, 2.60e9, 2.75e9)
BIAS_CODES = range(16)
CAP_CODES = range(16)
SUPPLY_WINDOW = (0.5, 2.0)
FREQUENCY_TOLERANCE = 1e3

# A die whose S11 the typical model follows no closer than this (rms over the three points) is
# refused, not trimmed. On a lumped model of the input network an open or shorted probe misses
# by 0.6 and more, and a die with its gate resistance 20% or its board coil 6% off by under 0.07.
MISFIT_LIMIT = 0.25

# Offset search in fF
OFFSET_SPAN = 300.0
OFFSET_GRID = 2.0


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    supply: float
    s11: tuple
    die: str | None = None


@dataclass(frozen=True)
class Trim:
    """The codes of one die. cap_codes, s11 (predicted at the band's centre), worst (the highest
    predicted abs(S11) over the band's channels) and cap_clamped hold one entry per band, band 0
    first."""
    bias_code: int
    cap_codes: tuple
    offset: float
    misfit: float
    supply: float
    s11: tuple
    worst: tuple
    bias_clamped: bool
    cap_clamped: tuple
    notes: tuple

    @property
    def cap_code(self):
        return self.cap_codes[0]

    @property
    def clamped(self):
        return self.bias_clamped or any(self.cap_clamped)


# Reading the measurement

def number(field, value):
    if isinstance(value, str):
        raise MeasurementError(f"{field}: expected a number, not the text {value!r}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasurementError(f"{field}: expected a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{field}: {value} is not a finite number")
    return value


def frequency_index(key):
    try:
        frequency = float(key)
    except (TypeError, ValueError):
        raise MeasurementError(f"s11: key {key!r} is not a frequency in Hz") from None
    for index, wanted in enumerate(FREQUENCIES):
        if abs(frequency - wanted) <= FREQUENCY_TOLERANCE:
            return index
    raise MeasurementError(f"s11: {key} Hz is not one of 2.45, 2.60 and 2.75 GHz")


def reflection(field, point):
    if not isinstance(point, Mapping):
        raise MeasurementError(f"{field}: expected re and im or db and deg, not {point!r}")
    keys = set(point)
    if keys == {"re", "im"}:
        value = complex(number(f"{field}, re", point["re"]), number(f"{field}, im", point["im"]))
        if abs(value) > 1:
            raise MeasurementError(f"{field}: abs(S11) of {abs(value):.4g} is above 1")
        return value
    if keys == {"db", "deg"}:
        db, degrees = number(f"{field}, db", point["db"]), number(f"{field}, deg", point["deg"])
        if db > 0:
            raise MeasurementError(f"{field}: {db:.4g} dB is above 0 dB")
        if abs(degrees) > 360:
            raise MeasurementError(f"{field}: {degrees:.4g} degrees is outside -360 to 360")
        return 10 ** (db / 20) * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))
    names = ", ".join(sorted(map(str, keys))) or "nothing"
    raise MeasurementError(f"{field}: expected re and im or db and deg, not {names}")


def read(data):
    """A Measurement from the tester's mapping; anything else than the documented form is refused."""
    if not isinstance(data, Mapping):
        raise MeasurementError(f"measurement: expected an object, not {type(data).__name__}")
    unknown = sorted(set(map(str, data)) - {"supply_ma", "s11", "die"})
    if unknown:
        raise MeasurementError(f"measurement: unknown key {', '.join(map(repr, unknown))} (known: supply_ma, s11, die)")

    if "supply_ma" not in data:
        raise MeasurementError("supply_ma: missing")
    supply_ma = number("supply_ma", data["supply_ma"])
    if supply_ma <= 0:
        raise MeasurementError(f"supply_ma: {supply_ma:g} mA is not positive")
    low, high = (bound * SUPPLY_TARGET * 1e3 for bound in SUPPLY_WINDOW)
    if not low <= supply_ma <= high:
        raise MeasurementError(f"supply_ma: {supply_ma:g} mA is outside {low:.2f} to {high:.2f} mA "
                               f"(50% to 200% of the {SUPPLY_TARGET * 1e3:.2f} mA target)")

    die = data.get("die")
    if die is not None and not isinstance(die, str):
        raise MeasurementError(f"die: expected a text label, not {die!r}")

    if "s11" not in data:
        raise MeasurementError("s11: missing")
    points = data["s11"]
    if not isinstance(points, Mapping):
        raise MeasurementError(f"s11: expected an object keyed by frequency, not {points!r}")
    values = [None] * len(FREQUENCIES)
    for key, point in points.items():
        index = frequency_index(key)
        field = f"s11 at {FREQUENCIES[index] / 1e9:.2f} GHz"
        if values[index] is not None:
            raise MeasurementError(f"{field}: given twice")
        values[index] = reflection(field, point)
    for index, value in enumerate(values):
        if value is None:
            raise MeasurementError(f"s11 at {FREQUENCIES[index] / 1e9:.2f} GHz: missing")

    return Measurement(supply=supply_ma * 1e-3, s11=tuple(values), die=die)


def refuse_duplicates(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise MeasurementError(f"measurement: key {key!r} given twice")
        found[key] = value
    return found


def load(path):
    """A Measurement from a JSON file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"measurement: cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text, object_pairs_hook=refuse_duplicates)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"measurement: {path} is not valid JSON ({error})") from None
    return read(data)


# Model calls

def model_s11(model, frequency, bias_code, cap_code, offset):
    value = np.asarray(model.s11(frequency, bias_code, cap_code, offset), dtype=complex)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"the model gives a non-finite S11 at codes {bias_code} and {cap_code}, offset {offset:.4g} F")
    return value


def model_supplies(model):
    supplies = np.array([float(model.supply_current(code)) for code in BIAS_CODES])
    if not np.all(np.isfinite(supplies)) or np.any(supplies <= 0):
        raise ValueError("the model gives a supply current that is not positive and finite")
    return supplies


# Codes

def beyond(values, end, inward, target):
    """True when one more code past the end, one last step further, would come nearer the target."""
    outward = 2 * values[end] - values[inward]
    return abs(outward - target) < abs(values[end] - target)


def choose_bias(supply, model):
    """(bias code, predicted supply current in A, clamped).

    The die's current is taken to scale with the model's from code to code. A code counts as
    clamped when one more code past the end would have come nearer the target.
    """
    supplies = model_supplies(model)
    predicted = supply * supplies / supplies[RESET_CODES[0]]
    code = int(np.argmin(abs(predicted - SUPPLY_TARGET)))
    clamped = False
    if code in (BIAS_CODES[0], BIAS_CODES[-1]):
        inward = code + 1 if code == BIAS_CODES[0] else code - 1
        clamped = beyond(predicted, code, inward, SUPPLY_TARGET)
    return code, float(predicted[code]), bool(clamped)


def fit_offset(s11, model):
    """(offset in F, rms misfit) of the capacitance at the gate that best explains S11 at the reset codes."""
    measured = np.asarray(s11, dtype=complex)
    frequencies = np.array(FREQUENCIES)

    def misfit(offset_ff):
        predicted = model_s11(model, frequencies, *RESET_CODES, offset_ff * 1e-15)
        return float(np.sum(abs(predicted - measured) ** 2))

    # Coarse grid, then a bounded search around its best point
    grid = np.arange(-OFFSET_SPAN, OFFSET_SPAN + OFFSET_GRID / 2, OFFSET_GRID)
    errors = [misfit(offset) for offset in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasurementError(f"s11: no capacitance offset within +-{OFFSET_SPAN:.0f} fF of the typical model fits "
                               f"the measurement")
    found = minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-4})
    rms = math.sqrt(found.fun / len(FREQUENCIES))
    if rms > MISFIT_LIMIT:
        raise MeasurementError(f"s11: the typical model follows the measurement no closer than {rms:.3f} rms "
                               f"(limit {MISFIT_LIMIT}), so the probe or the die is suspect")
    return float(found.x) * 1e-15, rms


def channels(band):
    """The frequencies at which a band's S11 is judged; band 0 has its centre only."""
    return np.linspace(*BAND_EDGES[band], BAND_CHANNELS[band])


def worst_s11(model, band, bias_code, cap_code, offset):
    """The highest predicted abs(S11) over the band's channels."""
    return float(np.max(abs(model_s11(model, channels(band), bias_code, cap_code, offset))))


def choose_cap(offset, bias_code, model, band):
    """(cap code, predicted S11 at the band's centre, worst abs(S11) over its channels, clamped):
    the code with the lowest worst abs(S11) over the band's channels.

    A code counts as clamped when one more code past the end would have given a lower worst abs(S11).
    """
    worst = [worst_s11(model, band, bias_code, code, offset) for code in CAP_CODES]
    code = int(np.argmin(worst))
    clamped = False
    if code in (CAP_CODES[0], CAP_CODES[-1]):
        # A code past the end is stood in for by one more bank step of offset, because the bank
        # and the offset are both shunt capacitance at the gate.
        inward = code + 1 if code == CAP_CODES[0] else code - 1
        step = model.bank_capacitance(code) - model.bank_capacitance(inward)
        clamped = worst_s11(model, band, bias_code, code, offset + step) < worst[code]
    centre = complex(model_s11(model, BAND_CENTRES[band], bias_code, code, offset).ravel()[0])
    return code, centre, worst[code], bool(clamped)


def band_name(band):
    return f"band {band} ({BAND_CENTRES[band] / 1e9:.2f} GHz)"


def trim(measurement, model):
    """The codes of one die, from its Measurement (or tester mapping) and the typical model.

    One capacitance offset, fitted at the reset codes in band 0, gives the cap code of every band,
    each chosen over that band's channels.
    """
    if not isinstance(measurement, Measurement):
        measurement = read(measurement)

    bias, supply, bias_clamped = choose_bias(measurement.supply, model)
    offset, misfit = fit_offset(measurement.s11, model)
    caps, s11, worst, cap_clamped = zip(*(choose_cap(offset, bias, model, band) for band in range(len(BAND_CENTRES))))

    notes = []
    if bias_clamped:
        side = "less" if bias == BIAS_CODES[0] else "more"
        notes.append(f"bias code clamped at {bias}: the die needs {side} current than the code range gives")
    for band, (cap, clamped) in enumerate(zip(caps, cap_clamped)):
        if clamped:
            side = "less" if cap == CAP_CODES[0] else "more"
            notes.append(f"{band_name(band)} cap code clamped at {cap}: the die needs {side} bank capacitance "
                         f"than the code range gives")
    return Trim(bias_code=bias, cap_codes=tuple(caps), offset=offset, misfit=misfit, supply=supply, s11=tuple(s11),
                worst=tuple(worst), bias_clamped=bias_clamped, cap_clamped=tuple(cap_clamped), notes=tuple(notes))


def report(result, measurement):
    lines = [f"die {measurement.die}"] if measurement.die else []
    lines.append(f"bias code {result.bias_code} (predicted supply {result.supply * 1e3:.3f} mA, "
                 f"measured {measurement.supply * 1e3:.3f} mA at code {RESET_CODES[0]})")
    for band, (code, s11, worst) in enumerate(zip(result.cap_codes, result.s11, result.worst)):
        line = (f"{band_name(band)} cap code {code} (predicted S11 {20 * math.log10(abs(s11)):.2f} dB, "
                f"{math.degrees(np.angle(s11)):.1f} degrees")
        if BAND_CHANNELS[band] > 1:
            low, high = BAND_EDGES[band]
            line += (f", worst {20 * math.log10(worst):.2f} dB over {BAND_CHANNELS[band]} channels from "
                     f"{low / 1e9:.3f} to {high / 1e9:.4f} GHz")
        lines.append(line + ")")
    lines.append(f"capacitance offset {result.offset * 1e15:+.2f} fF (rms S11 misfit {result.misfit:.4f})")
    lines += [f"note: {note}" for note in result.notes]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("measurement", help="tester measurement, JSON")
    parser.add_argument("--out", default="build/trim/typical", help="run folder of the typical model")
    parser.add_argument("--cells", nargs="+", metavar="NETLIST",
                        help="netlists of the leaf cells and the macro's extraction for the typical model; "
                             "by default the drawn cells' extracted netlists")
    args = parser.parse_args(argv)

    # Bad input is refused before the model's simulations start
    try:
        measurement = load(args.measurement)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    netlist = None
    if args.cells:
        netlist = Path(args.out) / "cells.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("".join(f".include {Path(cell).resolve()}\n" for cell in args.cells))
        netlist = netlist.resolve()
    typical = importlib.import_module("numtune.model").typical
    try:
        result = trim(measurement, typical(Path(args.out), netlist))
    except (ValueError, RuntimeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(report(result, measurement))
    return 0


if __name__ == "__main__":
    sys.exit(main())
