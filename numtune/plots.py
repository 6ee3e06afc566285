"""The datasheet's curves in doc/, simulated on the extracted cells at the sign-off corners (make plots)."""

import io
import itertools
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from numtune import measure, model, spice, trim, trimmed  # noqa: E402
from numtune.design import RESET_CODES, SUPPLY_TARGET  # noqa: E402

SPOT = 2.6e9
BAND = (121, 2.0e9, 3.2e9)
# The cap sweeps reach well past the band so that every corner's S11 minimum lies inside them
WIDE = (241, 1.6e9, 4.0e9)
BIAS_CODES = range(16)
CAP_CODES = range(8)
DPI = 90
COLOURS = ("black", "tab:red", "tab:blue", "tab:purple", "tab:green", "tab:orange")

DECK = """numtune plots at {corner}
.include $ROOT/benches/defaults.spice
{header}
{cells}
.include $ROOT/benches/environment.spice
.include $ROOT/benches/ports.spice
.control
set num_threads=1
set numdgt=8
{control}
.endc
.end
"""


# (bias code, cap code) of each corner's die, from the production procedure
TRIMMED = {}


def corner_codes(corner):
    """(bias code, cap code) of a corner's band curves: the codes that the production procedure
    gives the corner's die from its tester measurement at 27 C and 1.8 V."""
    if corner not in TRIMMED:
        raise KeyError(f"corner {corner} has not been trimmed")
    return TRIMMED[corner]


def trim_corners(table, cells_path, folder):
    typical = model.typical(Path(folder) / "typical", cells_path)
    for corner in table:
        header = spice.header(corner["process"], corner["temp"], corner["vdd"], rescap=corner["rescap"])
        measurement, _ = trimmed.tester(header, cells_path, Path(folder) / corner["name"] / "trim", search=False)
        result = trim.trim(measurement, typical)
        TRIMMED[corner["name"]] = (result.bias_code, result.cap_code)


def codes_lines(bias, cap):
    return [f"alterparam bias_code = {bias}", f"alterparam cap_code = {cap}", "reset"]


def control(corner):
    lines = []

    # supply current against bias code
    for bias in BIAS_CODES:
        lines += codes_lines(bias, RESET_CODES[1]) + ["op", f"let supply_{bias} = -i(vsupply)", f"print supply_{bias}"]

    # wide S sweeps against cap code
    points, start, stop = WIDE
    for cap in CAP_CODES:
        lines += codes_lines(RESET_CODES[0], cap)
        lines += [f"sp lin {points} {start:g} {stop:g}", f"wrdata cap{cap}.txt {' '.join(spice.S_NAMES)}"]

    # band S and noise at the corner's codes
    # With more than one point the noise analysis leaves its integrated plot current, so step
    # back to the spectrum plot before writing it.
    points, start, stop = BAND
    lines += codes_lines(*corner_codes(corner["name"]))
    lines += [f"sp lin {points} {start:g} {stop:g}", f"wrdata band.txt {' '.join(spice.S_NAMES)}",
              f"noise v(rfout, vss) vport1 lin {points} {start:g} {stop:g}", "setplot previous",
              "wrdata noise.txt onoise_spectrum"]
    return "\n".join(lines)


def s11_minimum(frequency, s11):
    """Frequency of the lowest |S11| of a sweep, refined by a parabola through the three points
    around it in dB. A minimum at either end of the sweep lies outside it and is an error."""
    frequency = np.asarray(frequency, dtype=float)
    s11 = np.asarray(s11)
    if frequency.ndim != 1 or frequency.shape != s11.shape or frequency.size < 3:
        raise ValueError("S11 needs one value at each of three or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s11))):
        raise ValueError("a frequency or an S11 value is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    if np.any(np.abs(s11) == 0):
        raise ValueError("S11 is zero at some frequency, so it has no level in dB")
    level = 20 * np.log10(np.abs(s11))
    lowest = int(np.argmin(level))
    if lowest in (0, frequency.size - 1):
        raise ValueError(f"the lowest S11 lies at the end of the sweep ({frequency[lowest] / 1e9:g} GHz)")
    (f0, f1, f2), (y0, y1, y2) = frequency[lowest - 1:lowest + 2], level[lowest - 1:lowest + 2]
    denominator = (f1 - f0) * (y1 - y2) - (f1 - f2) * (y1 - y0)
    if denominator == 0:
        return f1
    return f1 - 0.5 * ((f1 - f0) ** 2 * (y1 - y2) - (f1 - f2) ** 2 * (y1 - y0)) / denominator


def simulate(corner, cells, folder):
    """One ngspice process at the corner: supply current per bias code, S per cap code, band S and NF."""
    folder = Path(folder) / corner["name"]
    header = spice.header(corner["process"], corner["temp"], corner["vdd"], rescap=corner["rescap"])
    log = spice.run(DECK.format(corner=corner["name"], header=header, cells=cells, control=control(corner)), folder, "plots")

    values = spice.read_values(log, [f"supply_{bias}" for bias in BIAS_CODES])
    supply = np.array([values[f"supply_{bias}"] for bias in BIAS_CODES])
    wide = {cap: spice.read_wrdata(folder / f"cap{cap}.txt", spice.S_NAMES) for cap in CAP_CODES}

    frequency, band = spice.read_wrdata(folder / "band.txt", spice.S_NAMES)
    noise_frequency, noise = spice.read_wrdata(folder / "noise.txt", ("onoise_spectrum",), complex_values=False)
    if noise_frequency.shape != frequency.shape or not np.allclose(noise_frequency, frequency):
        raise spice.SimulationError(f"{folder / 'noise.txt'} is not on the frequencies of {folder / 'band.txt'}")
    nf = np.array([measure.noise_figure_db(s21, density) for s21, density in zip(band["s_2_1"], noise["onoise_spectrum"])])
    return {"supply": supply, "wide": wide, "frequency": frequency, "band": band, "nf": nf,
            "minimum": np.array([s11_minimum(wide[cap][0], wide[cap][1]["s_1_1"]) for cap in CAP_CODES])}


def db(values):
    return 20 * np.log10(np.abs(values))


def source_words(netlists):
    if all(path.parent.name == "extracted" for path in netlists.values()):
        return "extracted cells"
    return spice.describe(netlists)


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {corner['rescap']} R and C)"


def codes_words(names):
    codes = {name: corner_codes(name) for name in names}
    if len(set(codes.values())) == 1:
        bias, cap = next(iter(codes.values()))
        return f"trimmed at 27 C and 1.8 V to bias code {bias} and cap code {cap} at every corner"
    return "trimmed at 27 C and 1.8 V\ncodes (bias, cap): " + ", ".join(f"{name} {bias}, {cap}" for name, (bias, cap) in codes.items())


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, facecolor="white")
    plt.close(figure)
    # Matplotlib writes full RGBA, about four times the size of a 256-colour palette image. The
    # octree quantizer keeps the line colours, where the default median cut greys them out.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


def plot_codes(results, source, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for cap in CAP_CODES:
        frequency, vectors = results["tt"]["wide"][cap]
        inside = (frequency >= BAND[1]) & (frequency <= BAND[2])
        upper.plot(frequency[inside] / 1e9, db(vectors["s_1_1"][inside]), label=f"code {cap}")
        lower.plot(frequency[inside] / 1e9, db(vectors["s_2_1"][inside]))
    for axis, name in ((upper, "S11 (dB)"), (lower, "S21 (dB)")):
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.4)
        axis.axvline(SPOT / 1e9, color="grey", linewidth=0.8)
    upper.axhline(-10, color="grey", linewidth=0.8, linestyle="--")
    upper.legend(fontsize=7, ncol=4)
    lower.set_xlabel("frequency (GHz)")
    upper.set_title(f"numtune at tt, bias code {RESET_CODES[0]}, each cap code\n{source}, make plots", fontsize=8)
    figure.tight_layout()
    save(figure, out / "s_parameters.png")


def plot_corners(results, table, source, out):
    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    for colour, corner in zip(itertools.cycle(COLOURS), table):
        found = results[corner["name"]]
        frequency = found["frequency"] / 1e9
        style = {"color": colour, "linewidth": 1.8 if corner["name"] == "tt" else 1.2}
        axes[0].plot(frequency, db(found["band"]["s_2_1"]), label=corner_label(corner), **style)
        axes[1].plot(frequency, db(found["band"]["s_1_1"]), **style)
        axes[2].plot(frequency, found["nf"], **style)
    for axis, name in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.4)
        axis.axvline(SPOT / 1e9, color="grey", linewidth=0.8)
    axes[1].axhline(-10, color="grey", linewidth=0.8, linestyle="--")
    axes[0].legend(fontsize=7)
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_xlim(BAND[1] / 1e9, BAND[2] / 1e9)
    axes[0].set_title(f"numtune at the sign-off corners, {codes_words([c['name'] for c in table])}\n{source}, make plots",
                      fontsize=8)
    figure.tight_layout()
    save(figure, out / "corners.png")


def plot_minimum(results, table, source, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for colour, corner in zip(itertools.cycle(COLOURS), table):
        style = {"color": colour, "linewidth": 1.8 if corner["name"] == "tt" else 1.0}
        axis.plot(list(CAP_CODES), results[corner["name"]]["minimum"] / 1e9, marker="o", markersize=3,
                  label=corner_label(corner), **style)
    axis.axhline(SPOT / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("cap code")
    axis.set_ylabel("S11 minimum (GHz)")
    axis.set_xticks(list(CAP_CODES))
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7)
    axis.set_title(f"Frequency of the S11 minimum, bias code {RESET_CODES[0]}\n{source}, make plots", fontsize=8)
    figure.tight_layout()
    save(figure, out / "s11_minimum.png")


def plot_supply(results, table, source, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for colour, corner in zip(itertools.cycle(COLOURS), table):
        style = {"color": colour, "linewidth": 1.8 if corner["name"] == "tt" else 1.0}
        axis.plot(list(BIAS_CODES), results[corner["name"]]["supply"] * 1e3, marker="o", markersize=3,
                  label=corner_label(corner), **style)
    axis.axhline(SUPPLY_TARGET * 1e3, color="grey", linewidth=0.8, linestyle="--", label="trim target")
    axis.set_xlabel("bias code")
    axis.set_ylabel("VDD current (mA)")
    axis.set_xticks(list(BIAS_CODES))
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7)
    axis.set_title(f"Supply current at the operating point, cap code {RESET_CODES[1]}\n{source}, make plots", fontsize=8)
    figure.tight_layout()
    save(figure, out / "supply_current.png")


def report(results, table):
    print(f"{'corner':8} {'S21 dB':>7} {'S11 dB':>7} {'NF dB':>6}   at {SPOT / 1e9:g} GHz, codes (bias, cap)")
    for corner in table:
        found = results[corner["name"]]
        frequency = found["frequency"]
        spot = {name: np.interp(SPOT, frequency, db(found["band"][name])) for name in ("s_2_1", "s_1_1")}
        nf = np.interp(SPOT, frequency, found["nf"])
        print(f"{corner['name']:8} {spot['s_2_1']:7.2f} {spot['s_1_1']:7.2f} {nf:6.2f}   {corner_codes(corner['name'])}")
    for corner in table:
        found = results[corner["name"]]
        minimum = " ".join(f"{value / 1e9:.3f}" for value in found["minimum"])
        supply = " ".join(f"{value * 1e3:.3f}" for value in found["supply"])
        print(f"{corner['name']:8} S11 minimum (GHz) at cap codes 0..7: {minimum}")
        print(f"{corner['name']:8} supply (mA) at bias codes 0..15: {supply}")


def main(folder="build/plots", out="doc"):
    netlists = spice.leaf_netlists()
    cells = spice.cell_includes(netlists)
    table = spice.corners()
    if "tt" not in [corner["name"] for corner in table]:
        raise spice.SimulationError(f"{spice.LIMITS} has no tt corner")
    cells_path = Path(folder) / "cells.spice"
    cells_path.parent.mkdir(parents=True, exist_ok=True)
    cells_path.write_text(cells + "\n")
    trim_corners(table, cells_path.resolve(), folder)
    results = {corner["name"]: simulate(corner, cells, folder) for corner in table}

    out = Path(out)
    out.mkdir(exist_ok=True)
    source = source_words(netlists)
    plot_codes(results, source, out)
    plot_corners(results, table, source, out)
    plot_minimum(results, table, source, out)
    plot_supply(results, table, source, out)
    report(results, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
