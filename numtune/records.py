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

from numtune import model, spice, trim
from numtune.design import RESET_CODES

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
FREQUENCY = 2.6e9
SOURCE = 50.0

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
Xbias iref b0 b1 b2 b3 rep g_bias vcas vdd 0 lna_bias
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
            + LINEARITY.format(ls_nh=model._top_parameter("numtune_amp", "ls_nh"))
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


def at_centre(values, frequency):
    return values[int(np.argmin(abs(frequency - FREQUENCY)))]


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
    typical = model.Model(model.simulate(header, cells, folder, tag="tt_27_1.8", stage_codes=tuple(model.BIAS_CODES)))
    frequency = typical.frequency
    measurement = {"supply_ma": typical.supply_current(RESET_CODES[0]) * 1e3,
                   "s11": {f"{f:.4g}": {"re": value.real, "im": value.imag}
                           for f, value in zip(model.TESTER_FREQUENCIES,
                                               typical.s11(np.array(model.TESTER_FREQUENCIES), *RESET_CODES))}}
    result = trim.trim(measurement, typical)
    codes = (result.bias_code, result.cap_code)

    lines = ["# Model records", "",
             f"Made by `make records` (numtune/records.py) from the model, with the blocks simulated at tt on "
             f"{spice.describe(netlists)}. Nothing here is from a whole-amplifier run; the model bench in CI compares "
             "the model with the transistors at the four corners. The typical die is trimmed at 27 C and 1.8 V by "
             f"the production procedure on its own model, which gives bias code {codes[0]} and cap code {codes[1]}; "
             "those codes are held over supply and temperature. Figures are at 2.6 GHz.", ""]

    # Codes held over supply and temperature
    lines += ["## Trimmed codes over supply and temperature", "",
              "| temperature (C) | supply (V) | S21 (dB) | S11 (dB) | NF (dB) | supply current (mA) |",
              "|---|---|---|---|---|---|"]
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            if (temperature, supply) == (27.0, 1.8):
                point = typical
            else:
                point = model.Model(model.simulate(spice.header("tt", temperature, supply), cells, folder,
                                                   tag=f"tt_{temperature:g}_{supply:g}", stage_codes=(codes[0],)))
            s = point.sparameters(*codes)
            lines.append(f"| {temperature:g} | {supply:g} | {db(at_centre(s[:, 1, 0], frequency)):.2f} | "
                         f"{db(at_centre(s[:, 0, 0], frequency)):.2f} | "
                         f"{at_centre(point.noise_figure_db(*codes), frequency):.2f} | "
                         f"{point.supply_current(codes[0]) * 1e3:.3f} |")

    # Over the bias code at 27 C and 1.8 V, with IIP3 from the core's transfer
    found = linearity(header, cells, folder, tuple(model.BIAS_CODES))
    lines += ["", f"## Bias code at 27 C and 1.8 V, cap code {codes[1]}", "",
              "IIP3 here is an estimate: the core's memoryless third-order term from a DC sweep of its gate, "
              "referred to the source through the model's gain to the gate and the share of the gate voltage "
              "across gate and source at 2.6 GHz. It leaves out the output network's swing and every "
              "frequency-dependent distortion, and is compared with the two-tone iip3 bench at tt in the README.", "",
              "| bias code | supply current (mA) | S21 (dB) | NF (dB) | IIP3 (dBm, estimate) |", "|---|---|---|---|---|"]
    for code in model.BIAS_CODES:
        s = typical.sparameters(code, codes[1])
        gm1, gm3, share = found[code]
        lines.append(f"| {code} | {typical.supply_current(code) * 1e3:.3f} | {db(at_centre(s[:, 1, 0], frequency)):.2f} | "
                     f"{at_centre(typical.noise_figure_db(code, codes[1]), frequency):.2f} | "
                     f"{iip3_dbm(typical, code, codes[1], gm1, gm3, share):.1f} |")

    # Over the cap code at 27 C and 1.8 V
    lines += ["", f"## Cap code at 27 C and 1.8 V, bias code {codes[0]}", "",
              "| cap code | bank (fF) | bank Q | S21 (dB) | S11 (dB) | NF (dB) |", "|---|---|---|---|---|---|"]
    for code in model.CAP_CODES:
        s = typical.sparameters(codes[0], code)
        lines.append(f"| {code} | {typical.bank_capacitance(code) * 1e15:.1f} | {typical.bank_q(code):.1f} | "
                     f"{db(at_centre(s[:, 1, 0], frequency)):.2f} | {db(at_centre(s[:, 0, 0], frequency)):.2f} | "
                     f"{at_centre(typical.noise_figure_db(codes[0], code), frequency):.2f} |")

    lines += ["", f"The run took {time.time() - started:.0f} s.", ""]
    Path(args.record).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
