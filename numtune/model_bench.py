"""Model bench: the model built from block simulations at the corner, against the whole amplifier.

Run by sign-off as a command bench. The die is trimmed as the trimmed bench trims it (the
tester's measurement at 27 C and 1.8 V, the production procedure with the typical model), then
the blocks are simulated at the corner's process, supply and temperature and cascaded, and the
whole amplifier runs on transistors at the same corner, at the trimmed codes and the reset codes.
"""

import sys

import numpy as np

from numtune import measure, model, spice, trimmed
from numtune.design import RESET_CODES

FREQUENCY = 2.6e9

TRANSISTORS = """
{supply_lines}
{trimmed_codes}
sp lin 1 {frequency:g} {frequency:g}
wrdata transistors_trimmed.txt {names}
{reset_codes}
sp lin 1 {frequency:g} {frequency:g}
wrdata transistors_reset.txt {names}
"""


def transistors(header, netlist, folder, vdd, codes):
    """Supply current per bias code at the reset cap code, and S21 at the trimmed and reset codes,
    of the whole amplifier at the corner."""
    supply_lines = []
    for code in model.BIAS_CODES:
        supply_lines += trimmed.codes(code, RESET_CODES[1], vdd) + ["op", f"let supply{code} = -i(vsupply)",
                                                                   f"print supply{code}"]
    control = TRANSISTORS.format(supply_lines="\n".join(supply_lines), frequency=FREQUENCY,
                                 trimmed_codes="\n".join(trimmed.codes(*codes, vdd)),
                                 reset_codes="\n".join(trimmed.codes(*RESET_CODES, vdd)),
                                 names=" ".join(spice.S_NAMES))
    log = spice.run(trimmed.DECK.format(step="whole amplifier for the model bench", header=header, netlist=netlist,
                                        control=control), folder, "transistors")
    found = spice.read_values(log, [f"supply{code}" for code in model.BIAS_CODES])
    supply = np.array([found[f"supply{code}"] for code in model.BIAS_CODES])
    return (supply, spice.read_sparameters(folder, "transistors_trimmed.txt")[0],
            spice.read_sparameters(folder, "transistors_reset.txt")[0])


def main():
    header, netlist, folder, vdd, temp = trimmed.signoff_environment()
    _, result, _ = trimmed.production_codes(header, netlist, folder, search=False)
    codes = (result.bias_code, result.cap_code)
    print(f"trim_bias_code = {codes[0]}")
    print(f"trim_cap_code = {codes[1]}")

    corner = model.Model(model.simulate(header, netlist, folder / "corner", sweep=(1, FREQUENCY, FREQUENCY),
                                        stage_codes=sorted({codes[0], RESET_CODES[0]})))
    supply, s_trimmed, s_reset = transistors(header, netlist, folder, vdd, codes)

    errors = []
    for name, pair, s in (("trimmed", codes, s_trimmed), ("reset", RESET_CODES, s_reset)):
        predicted = corner.sparameters(*pair)[0]
        s21_model, s21_transistors = measure.db20(predicted[1, 0]), measure.db20(s[1, 0])
        errors.append(abs(s21_model - s21_transistors))
        print(f"s21_{name}_model_db = {s21_model:.4f}")
        print(f"s21_{name}_transistors_db = {s21_transistors:.4f}")
        print(f"s11_{name}_model_db = {measure.db20(predicted[0, 0]):.4f}")
        print(f"s11_{name}_transistors_db = {measure.db20(s[0, 0]):.4f}")
    print(f"nf_trimmed_model_db = {float(corner.noise_figure_db(*codes)[0]):.4f}")

    supply_model = corner.blocks.supply
    for code in (0, RESET_CODES[0], 15):
        print(f"supply_code{code}_model_ma = {supply_model[code] * 1e3:.5f}")
        print(f"supply_code{code}_transistors_ma = {supply[code] * 1e3:.5f}")
    print(f"supply_error_pct = {float(np.max(abs(supply_model / supply - 1))) * 100:.4f}")
    print(f"s21_error_db = {max(errors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
