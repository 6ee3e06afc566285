"""Model bench: the model built from block simulations at the corner, against the whole amplifier.

Run by sign-off as a command bench. The die is trimmed as the trimmed bench trims it (the
tester's measurement at 27 C and 1.8 V, the production procedure with the typical model), then
the blocks are simulated at the corner's process, supply and temperature and cascaded, and the
whole amplifier runs on transistors at the same corner. Each band is compared at its centre, at
its trimmed codes and at its reset codes.
"""

import sys

import numpy as np

from numtune import gate, measure, model, spice, trimmed
from numtune.design import BAND_CENTRES, RESET_BIAS, RESET_CAPS, RESET_CODES

# Figure suffix and centre of each band, named as the trimmed bench names them
BANDS = tuple(zip(trimmed.SUFFIXES, BAND_CENTRES))

SPOT = """{codes}
sp lin 1 {frequency:g} {frequency:g}
wrdata {name} {names}"""


def transistors(header, netlist, folder, vdd, points):
    """Supply current per bias code at the reset cap code, and the S-parameters of the whole
    amplifier at the corner at each point, given as {name: (bias code, cap code, frequency)} with
    names that start with an underscore."""
    lines = []
    for code in model.BIAS_CODES:
        lines += trimmed.codes(code, RESET_CODES[1], vdd) + ["op", f"let supply{code} = -i(vsupply)",
                                                            f"print supply{code}"]
    for name, (bias, cap, frequency) in points.items():
        lines.append(SPOT.format(codes="\n".join(trimmed.codes(bias, cap, vdd)), frequency=frequency,
                                 name=f"transistors{name}.txt", names=" ".join(spice.S_NAMES)))
    log = spice.run(trimmed.DECK.format(step="whole amplifier for the model bench", header=header, netlist=netlist,
                                        control="\n".join(lines)), folder, "transistors")
    found = spice.read_values(log, [f"supply{code}" for code in model.BIAS_CODES])
    supply = np.array([found[f"supply{code}"] for code in model.BIAS_CODES])
    return supply, {name: spice.read_sparameters(folder, f"transistors{name}.txt")[0] for name in points}


def main():
    header, netlist, folder, vdd, temp = trimmed.signoff_environment()
    netlist = gate.counted(netlist, folder)
    _, result, _ = trimmed.production_codes(header, netlist, folder, search=False)
    bias, caps = result.bias_code, result.cap_codes
    print(f"trim_bias_code = {bias}")
    print(f"trim_cap_code = {caps[0]}")
    print(f"trim_cap_2g4_code = {caps[1]}")

    points = {}
    for band, (suffix, frequency) in enumerate(BANDS):
        points[f"{suffix}_trimmed"] = (bias, caps[band], frequency)
        points[f"{suffix}_reset"] = (RESET_BIAS, RESET_CAPS[band], frequency)
    sweep = tuple((1, frequency, frequency) for _, frequency in sorted(BANDS, key=lambda band: band[1]))
    corner = model.Model(model.simulate(header, netlist, folder / "corner", sweep=sweep,
                                        stage_codes=sorted({bias, RESET_BIAS})))
    supply, measured = transistors(header, netlist, folder, vdd, points)

    errors = {suffix: [] for suffix, _ in BANDS}
    for suffix, _ in BANDS:
        for kind in ("trimmed", "reset"):
            name = f"{suffix}_{kind}"
            bias_code, cap_code, frequency = points[name]
            index = int(np.argmin(abs(corner.frequency - frequency)))
            predicted, s = corner.sparameters(bias_code, cap_code)[index], measured[name]
            s21_model, s21_transistors = measure.db20(predicted[1, 0]), measure.db20(s[1, 0])
            errors[suffix].append(abs(s21_model - s21_transistors))
            print(f"s21{name}_model_db = {s21_model:.4f}")
            print(f"s21{name}_transistors_db = {s21_transistors:.4f}")
            print(f"s11{name}_model_db = {measure.db20(predicted[0, 0]):.4f}")
            print(f"s11{name}_transistors_db = {measure.db20(s[0, 0]):.4f}")
    centre = int(np.argmin(abs(corner.frequency - BAND_CENTRES[0])))
    print(f"nf_trimmed_model_db = {float(corner.noise_figure_db(bias, caps[0])[centre]):.4f}")

    supply_model = corner.blocks.supply
    for code in (0, RESET_CODES[0], 15):
        print(f"supply_code{code}_model_ma = {supply_model[code] * 1e3:.5f}")
        print(f"supply_code{code}_transistors_ma = {supply[code] * 1e3:.5f}")
    print(f"supply_error_pct = {float(np.max(abs(supply_model / supply - 1))) * 100:.4f}")
    for suffix, _ in BANDS:
        print(f"s21{suffix}_error_db = {max(errors[suffix]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
