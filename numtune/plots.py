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

from numtune import gate, measure, model, spice, trim, trimmed  # noqa: E402
from numtune.design import BAND_CENTRES, RESET_CODES, SUPPLY_TARGET  # noqa: E402

SPOT = 2.6e9
BAND = (121, 2.0e9, 3.2e9)
# The cap sweeps reach well past the band so that every corner's S11 minimum lies inside them
WIDE = (241, 1.6e9, 4.0e9)
# File suffixes of the bands, as the trimmed bench names its files
SUFFIXES = trimmed.SUFFIXES
BIAS_CODES = range(16)
CAP_CODES = model.CAP_CODES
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


# (bias code, cap code of the 2.6 GHz band, cap code of the 2.4 GHz band) of each corner's die,
# from the production procedure
TRIMMED = {}


def corner_codes(corner):
    """(bias code, 2.6 GHz cap code, 2.4 GHz cap code) of a corner's curves: the codes that the
    production procedure gives the corner's die from its tester measurement at 27 C and 1.8 V."""
    if corner not in TRIMMED:
        raise KeyError(f"corner {corner} has not been trimmed")
    return TRIMMED[corner]


def trim_corners(table, cells_path, folder):
    typical = model.typical(Path(folder) / "typical", cells_path)
    for corner in table:
        header = spice.header(corner["process"], corner["temp"], corner["vdd"], rescap=corner["rescap"])
        measurement, _ = trimmed.tester(header, cells_path, Path(folder) / corner["name"] / "trim", search=False)
        result = trim.trim(measurement, typical)
        TRIMMED[corner["name"]] = (result.bias_code, *result.cap_codes)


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

    # S and noise at the corner's codes of each band
    # With more than one point the noise analysis leaves its integrated plot current, so step
    # back to the spectrum plot before writing it.
    points, start, stop = BAND
    bias, *caps = corner_codes(corner["name"])
    for suffix, cap in zip(SUFFIXES, caps):
        lines += codes_lines(bias, cap)
        lines += [f"sp lin {points} {start:g} {stop:g}", f"wrdata band{suffix}.txt {' '.join(spice.S_NAMES)}",
                  f"noise v(rfout, vss) vport1 lin {points} {start:g} {stop:g}", "setplot previous",
                  f"wrdata noise{suffix}.txt onoise_spectrum"]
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

    found = {"supply": supply, "wide": wide,
             "minimum": np.array([s11_minimum(wide[cap][0], wide[cap][1]["s_1_1"]) for cap in CAP_CODES])}
    for suffix in SUFFIXES:
        frequency, band = spice.read_wrdata(folder / f"band{suffix}.txt", spice.S_NAMES)
        noise_frequency, noise = spice.read_wrdata(folder / f"noise{suffix}.txt", ("onoise_spectrum",), complex_values=False)
        if noise_frequency.shape != frequency.shape or not np.allclose(noise_frequency, frequency):
            raise spice.SimulationError(f"{folder / f'noise{suffix}.txt'} is not on the frequencies of {folder / f'band{suffix}.txt'}")
        found[f"band{suffix}"] = band
        found[f"nf{suffix}"] = np.array([measure.noise_figure_db(s21, density)
                                         for s21, density in zip(band["s_2_1"], noise["onoise_spectrum"])])
        found["frequency"] = frequency
    return found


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
    return ("trimmed at 27 C and 1.8 V, solid 2.6 GHz, dashed 2.4 GHz\ncodes (bias, cap, cap): "
            + ", ".join(f"{name} {', '.join(map(str, one))}" for name, one in codes.items()))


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
        for suffix, dashes in zip(SUFFIXES, ("-", "--")):
            label = corner_label(corner) if not suffix else None
            axes[0].plot(frequency, db(found[f"band{suffix}"]["s_2_1"]), label=label, linestyle=dashes, **style)
            axes[1].plot(frequency, db(found[f"band{suffix}"]["s_1_1"]), linestyle=dashes, **style)
            axes[2].plot(frequency, found[f"nf{suffix}"], linestyle=dashes, **style)
    for axis, name in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_ylabel(name)
        axis.grid(True, alpha=0.4)
        for centre in BAND_CENTRES:
            axis.axvline(centre / 1e9, color="grey", linewidth=0.8)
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
    for suffix, centre in zip(SUFFIXES, BAND_CENTRES):
        print(f"{'corner':8} {'S21 dB':>7} {'S11 dB':>7} {'NF dB':>6}   at {centre / 1e9:g} GHz, codes (bias, cap, cap)")
        for corner in table:
            found = results[corner["name"]]
            frequency = found["frequency"]
            spot = {name: np.interp(centre, frequency, db(found[f"band{suffix}"][name])) for name in ("s_2_1", "s_1_1")}
            nf = np.interp(centre, frequency, found[f"nf{suffix}"])
            print(f"{corner['name']:8} {spot['s_2_1']:7.2f} {spot['s_1_1']:7.2f} {nf:6.2f}   {corner_codes(corner['name'])}")
    for corner in table:
        found = results[corner["name"]]
        minimum = " ".join(f"{value / 1e9:.3f}" for value in found["minimum"])
        supply = " ".join(f"{value * 1e3:.3f}" for value in found["supply"])
        print(f"{corner['name']:8} S11 minimum (GHz) at cap codes 0..15: {minimum}")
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

    # the die with M1's gate resistance, as the trimmed bench simulates it
    cells_path = gate.counted(cells_path, folder)
    cells = f".include {cells_path}"
    trim_corners(table, cells_path, folder)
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
