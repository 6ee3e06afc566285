"""Records from the model at tt that are too long for CI, written to doc/model_records.md (make records).

The blocks are simulated at tt on the drawn cells' extracted netlists, at each supply and
temperature, and cascaded by numtune.model. The typical die is trimmed at 27 C and 1.8 V by the
production procedure, and its codes are then held over supply and temperature.
"""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from numtune import model, spice, trim, twoport
from numtune.design import BAND_CENTRES, BAND_CHANNELS, BAND_EDGES, RESET_CODES

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
FREQUENCY = BAND_CENTRES[0]
SOURCE = 50.0

# The model's sweep, the 2.44 GHz band's centre and its channels, where the procedure judges the band
SWEEP = (model.SWEEP, (1, BAND_CENTRES[1], BAND_CENTRES[1]), (BAND_CHANNELS[1], *BAND_EDGES[1]))

# Gain budget: each element made lossless in turn. Resistors are changed for AC only, so that the
# operating point stays where it is (the degeneration coil's loss carries the core's DC).
SHORT = 1e-6
OPEN = 1e15
OUTSIDE = {
    "Lsh": {"passive": [f"alter r.xlsh.rloss ac = {SHORT:g}"]},
    "Lg": {"passive": [f"alter r.xlg.rloss ac = {SHORT:g}"]},
    "Ld": {"passive": [f"alter r.xld.rloss ac = {SHORT:g}"]},
}
INSIDE = {
    "the input": {},
    "Ls": {"stage": [f"alter r.xls.rloss ac = {SHORT:g}"]},
    "Rq": {"passive": [f"alter r.{block}.xrq.rbody ac = {OPEN:g}" for block in ("xdrain", "xfeed")]},
    "the bank": {},
}
# Each element's change, in the document's words
CHANGES = {"Lsh": "series resistance set to zero", "Lg": "series resistance set to zero",
           "Ld": "series resistance set to zero", "the input": "conductance of the ESD diodes and Cdc dropped",
           "Ls": "series resistance set to zero",
           "Rq": "opened", "the bank": "conductance dropped"}

# Third-order intercept of the core: M1's drain current against its gate voltage about the
# operating point (the gate is stepped through a source between RB and the gate, which carries
# no DC), and the share of the gate voltage that lands across gate and source at 2.6 GHz.
LINEARITY = """
Vsupply vdd 0 {{vdd}}
Iref 0 iref dc 100u
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Xbias iref b0 b1 b2 b3 rep vcas vdd 0 lna_bias
Xrb g_bias rep 0 gate_bias
Vstep g_bias g dc 0
Xcore g s d vcas rep 0 lna_core
XLs s 0 0 coil_onchip l={ls_nh}n q=6
Vdrain vdd d_feed 0
Lchoke d_feed d 1u
Cblock_gate port_gate g 1u
Vsource source 0 dc 0 ac 1
Rsource source port_gate 50
Cblock_drain d load 1u
Rload load 0 50
"""

STEP = 0.01
STEPS = 8


def linearity(header, cells, folder, codes):
    """{bias code: (gm1, gm3, gate-source share)} of the core at the header's corner."""
    vdd = model._header_vdd(header)
    lines = []
    for code in codes:
        lines += model.code_lines("b", 4, code, vdd)
        lines += [f"dc vstep {-STEPS * STEP:g} {STEPS * STEP:g} {STEP:g}", f"wrdata transfer{code}.txt i(vdrain)",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "let share = (v(g) - v(s)) / v(g)",
                  f"wrdata share{code}.txt share"]
    deck = (model.PREAMBLE.format(block="linearity", header=header, cells=f".include {cells}")
            + LINEARITY.format(ls_nh=model._top_parameter("numtune_lna", "ls_nh"))
            + model.CONTROL.format(lines="\n".join(lines)))
    spice.run(deck, folder, "linearity")
    found = {}
    for code in codes:
        step, vectors = spice.read_wrdata(Path(folder) / f"transfer{code}.txt", ("i(vdrain)",), complex_values=False)
        current = vectors["i(vdrain)"]
        if len(step) != 2 * STEPS + 1:
            raise spice.SimulationError(f"the gate sweep at code {code} has {len(step)} points")
        coefficients = np.polynomial.polynomial.polyfit(step, current, 5)
        share = spice.read_wrdata(Path(folder) / f"share{code}.txt", ("share",))[1]["share"][0]
        found[code] = (coefficients[1], 6 * coefficients[3], share)
    return found


def iip3_dbm(blocks_model, bias_code, cap_code, gm1, gm3, share):
    """Input IP3 in dBm of available source power, from the core's gm1 and gm3 and the model's
    voltage gain from the source's EMF to the gate."""
    if gm3 == 0:
        return math.inf
    # Two-tone IIP3 amplitude across gate and source, (4/3) a1/a3 of the cubic, which is
    # 8 gm1/gm3 with gm3 the third derivative
    vgs = math.sqrt(abs(8 * gm1 / gm3))
    a, _ = blocks_model.chain_to_gate(bias_code, cap_code)
    z_in = blocks_model.stage_input_impedance(bias_code)
    index = int(np.argmin(abs(blocks_model.frequency - FREQUENCY)))
    a = a[index]
    gain = 1 / abs((a[0, 0] + a[0, 1] / z_in[index]) + SOURCE * (a[1, 0] + a[1, 1] / z_in[index]))
    emf = vgs / (gain * abs(share))
    return 10 * math.log10(emf ** 2 / (8 * SOURCE) / 1e-3)


def db(value):
    return 20 * math.log10(abs(value))


def index(frequency, wanted):
    """The index of a frequency that the sweep holds exactly."""
    found = int(np.argmin(abs(frequency - wanted)))
    if abs(frequency[found] - wanted) > 1.0:
        raise ValueError(f"the sweep holds no point at {wanted / 1e9:g} GHz")
    return found


def at_centre(values, frequency, band=0):
    return values[index(frequency, BAND_CENTRES[band])]


def band_worst(values, frequency):
    """The highest abs(S11) over the 2.44 GHz band's channels, in dB."""
    low, high = BAND_EDGES[1]
    inside = (frequency >= low - 1.0) & (frequency <= high + 1.0)
    return db(np.max(abs(values[inside])))


def lossless_model(header, cells, folder, bias_code, name, alterations):
    """The model at one frequency, FREQUENCY, with one element made lossless (none for name "as built")."""
    blocks = model.simulate(header, cells, folder, tag=f"budget_{name.replace(' ', '_')}", sweep=(1, FREQUENCY, FREQUENCY),
                            noise=False, stage_codes=(bias_code,), alterations=alterations)
    if name == "the input":
        y = blocks.two_ports["input"][0]
        blocks.two_ports["input"] = (1j * y.imag, np.zeros_like(y))
    if name == "the bank":
        blocks.bank = {code: (1j * y.imag, np.zeros_like(y.real)) for code, (y, _) in blocks.bank.items()}
    return model.Model(blocks)


def gain_budget(header, cells, folder, codes):
    """((MAG at cap code 0, S21 at codes), {element: (MAG gain or None, S21 gain, K)}) in dB at
    FREQUENCY, with each element of OUTSIDE and INSIDE made lossless in turn. An element without
    which the two-port's K falls to 1 or below leaves it with no MAG, and gets None."""
    bias, cap = codes

    def figures(one):
        k = float(twoport.stability(one.drain_sparameters(bias, 0))["k"][0])
        mag = 10 * math.log10(float(one.maximum_available_gain(bias, 0)[0])) if k > 1 else None
        return mag, db(complex(one.s21(FREQUENCY, bias, cap))), k

    built = figures(lossless_model(header, cells, folder, bias, "as built", None))
    if built[0] is None:
        raise ValueError(f"the two-port up to the drain has K {built[2]:.3f}, so it has no MAG")
    gains = {}
    for name, alterations in (OUTSIDE | INSIDE).items():
        mag, s21, k = figures(lossless_model(header, cells, folder, bias, name, alterations))
        gains[name] = (None if mag is None else mag - built[0], s21 - built[1], k)
    return built[:2], gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/records", help="run folder")
    parser.add_argument("--record", default="doc/model_records.md", help="the record to write")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    netlists = spice.leaf_netlists()
    cells = folder / "cells.spice"
    cells.write_text(spice.cell_includes(netlists) + "\n")
    cells = cells.resolve()

    # Typical die trimmed at 27 C and 1.8 V by the production procedure on its own model
    header = spice.header("tt", 27.0, 1.8)
    typical = model.Model(model.simulate(header, cells, folder, tag="tt_27_1.8", sweep=SWEEP,
                                         stage_codes=tuple(model.BIAS_CODES)))
    frequency = typical.frequency
    measurement = {"supply_ma": typical.supply_current(RESET_CODES[0]) * 1e3,
                   "s11": {f"{f:.4g}": {"re": value.real, "im": value.imag}
                           for f, value in zip(model.TESTER_FREQUENCIES,
                                               typical.s11(np.array(model.TESTER_FREQUENCIES), *RESET_CODES))}}
    result = trim.trim(measurement, typical)
    bias, caps = result.bias_code, result.cap_codes
    codes = (bias, caps[0])
    band_codes = (bias, caps[1])

    lines = ["# Model records", "",
             f"Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on "
             f"{spice.describe(netlists)}. Nothing here is from a whole-amplifier run; the model bench in CI compares "
             "the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by "
             f"the production procedure on its own model, which gives bias code {bias}, cap code {caps[0]} in the "
             f"2.6 GHz band and cap code {caps[1]} in the 2.44 GHz band; those codes are held over supply and "
             "temperature. Figures of the 2.6 GHz band are at 2.6 GHz, those of the 2.44 GHz band at 2.44 GHz, and "
             "the band's worst S11 is the highest over six points from 2.400 to 2.4835 GHz.", ""]

    # Codes held over supply and temperature
    rows = {0: [], 1: []}
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            if (temperature, supply) == (27.0, 1.8):
                point = typical
            else:
                point = model.Model(model.simulate(spice.header("tt", temperature, supply), cells, folder,
                                                   tag=f"tt_{temperature:g}_{supply:g}", sweep=SWEEP,
                                                   stage_codes=(bias,)))
            s, nf = point.sparameters(*codes), point.noise_figure_db(*codes)
            rows[0].append(f"| {temperature:g} | {supply:g} | {db(at_centre(s[:, 1, 0], frequency)):.2f} | "
                           f"{db(at_centre(s[:, 0, 0], frequency)):.2f} | {at_centre(nf, frequency):.2f} | "
                           f"{point.supply_current(bias) * 1e3:.3f} |")
            s, nf = point.sparameters(*band_codes), point.noise_figure_db(*band_codes)
            rows[1].append(f"| {temperature:g} | {supply:g} | {db(at_centre(s[:, 1, 0], frequency, 1)):.2f} | "
                           f"{db(at_centre(s[:, 0, 0], frequency, 1)):.2f} | {band_worst(s[:, 0, 0], frequency):.2f} | "
                           f"{at_centre(nf, frequency, 1):.2f} |")
    lines += [f"## 2.6 GHz band, codes {bias} and {caps[0]}, over supply and temperature", "",
              "| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |",
              "|---|---|---|---|---|---|"] + rows[0]
    lines += ["", f"## 2.44 GHz band, codes {bias} and {caps[1]}, over supply and temperature", "",
              "| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | worst S11 in the band (dB) | NF (dB) |",
              "|---|---|---|---|---|---|"] + rows[1]

    # Over the bias code at 27 C and 1.8 V, with IIP3 from the core's transfer
    found = linearity(header, cells, folder, tuple(model.BIAS_CODES))
    lines += ["", "## Bias code at 27 C and 1.8 V", "",
              f"The 2.6 GHz band is at cap code {caps[0]} and the 2.44 GHz band at cap code {caps[1]}. IIP3 here is an "
              "estimate: the core's memoryless third-order term from a DC sweep of its gate, referred to the source "
              "through the model's gain to the gate and the share of the gate voltage across gate and source at "
              "2.6 GHz. It leaves out the output network's swing and every frequency-dependent distortion, and is "
              "compared with the two-tone iip3 bench at tt in the README.", "",
              "| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) | S21 at 2.44 GHz (dB) |",
              "|---|---|---|---|---|---|"]
    for code in model.BIAS_CODES:
        s = typical.sparameters(code, caps[0])
        band_s21 = typical.sparameters(code, caps[1])[:, 1, 0]
        gm1, gm3, share = found[code]
        lines.append(f"| {code} | {typical.supply_current(code) * 1e3:.3f} | {db(at_centre(s[:, 1, 0], frequency)):.2f} | "
                     f"{at_centre(typical.noise_figure_db(code, caps[0]), frequency):.2f} | "
                     f"{iip3_dbm(typical, code, caps[0], gm1, gm3, share):.1f} | "
                     f"{db(at_centre(band_s21, frequency, 1)):.2f} |")

    # Over the cap code at 27 C and 1.8 V, both bands
    lines += ["", f"## Cap code at 27 C and 1.8 V, bias code {bias}", "",
              "| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) | S21 at 2.44 GHz (dB) | "
              "S11 at 2.44 GHz (dB) | worst S11 in the 2.44 GHz band (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for code in model.CAP_CODES:
        s = typical.sparameters(bias, code)
        lines.append(f"| {code} | {typical.bank_capacitance(code) * 1e15:.1f} | {typical.bank_q(code):.1f} | "
                     f"{db(at_centre(s[:, 1, 0], frequency)):.2f} | {db(at_centre(s[:, 0, 0], frequency)):.2f} | "
                     f"{at_centre(typical.noise_figure_db(bias, code), frequency):.2f} | "
                     f"{db(at_centre(s[:, 1, 0], frequency, 1)):.2f} | {db(at_centre(s[:, 0, 0], frequency, 1)):.2f} | "
                     f"{band_worst(s[:, 0, 0], frequency):.2f} |")

    # Where the gain goes at 2.6 GHz
    (mag, s21), gains = gain_budget(header, cells, folder / "budget", codes)
    mismatch = mag - s21 - sum(gains[name][1] for name in OUTSIDE)
    lines += ["", "## Gain budget at 2.6 GHz", "",
              f"The two-port from RFIN to the drain, with the drain feed and Rq in place, is the one that `make match` "
              f"sizes the output network on. At cap code 0 and bias code {bias} its maximum available gain (MAG) is "
              f"{mag:.2f} dB in the model, and the trimmed die's S21 is {s21:.2f} dB, {mag - s21:.2f} dB less. Each "
              "element is made lossless in turn in the model's cascade (a resistance set to zero for AC only, so that "
              "the operating point stays, Rq opened, a conductance dropped). Lg and Ld lie outside the two-port, so "
              "what each one's loss costs S21 is its share of the gap, and what they leave is mismatch at the two "
              "ports. Co is the kit's MIM, which carries no loss in its model.", "",
              "| step | gain (dB) |", "|---|---|", f"| MAG of the two-port, cap code 0 | {mag:.2f} |"]
    lines += [f"| {name} ({CHANGES[name]}) | {-gains[name][1]:.2f} |" for name in OUTSIDE]
    lines += [f"| mismatch | {-mismatch:.2f} |", f"| S21, codes {bias} and {caps[0]} | {s21:.2f} |", "",
              "The elements inside the two-port lower the MAG itself. Made lossless in turn, they raise it and S21 "
              "by these amounts.", "",
              "| element | change | MAG (dB) | S21 (dB) |", "|---|---|---|---|"]
    for name in INSIDE:
        mag_gain, s21_gain, k = gains[name]
        mag_text = f"{mag_gain:+.2f}" if mag_gain is not None else f"none, K falls to {k:.2f}"
        lines.append(f"| {name} | {CHANGES[name]} | {mag_text} | {s21_gain:+.2f} |")

    lines += ["", f"The run took {time.time() - started:.0f} s.", ""]
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
