"""Trimmed bench: trim at 27 C and 1.8 V, then measure at the corner with the codes held.

Run by sign-off as a command bench. The trim step searches the bias code whose supply current
is nearest the design's target, then the cap code with the lowest S11 at 2.6 GHz, as alter loops
in one ngspice process. The measure step, a second process on the same netlist and seed, first
repeats the trim step's operating point and stops unless the supply current agrees to 1e-4.
"""

import os
import sys
from pathlib import Path


from numtune import measure, spice, twoport
from numtune.design import RESET_CODES, SUPPLY_TARGET

EXTREMES = ((0, 0), (0, 7), (15, 0), (15, 7))
AGREEMENT = 1e-4
SWEEP = "sp dec 20 1e8 1e10"

DECK = """numtune trimmed, {step}
.include $ROOT/benches/defaults.spice
{header}
.include {netlist}
.include $ROOT/benches/environment.spice
.include $ROOT/benches/ports.spice
.control
set num_threads=1
set numdgt=10
{control}
.endc
.end
"""

TRIM = """
let best_bias = 0
let best_error = 1
let best_cap = 0
let best_s11 = 10
let reset_supply = vector(2)
let code = 0
while code < 16
  alterparam bias_code = $&code
  reset
  op
  if code = {reset_bias}
    let reset_supply[0] = -i(vsupply)
  end
  let error = abs(-i(vsupply) - {target})
  if error < best_error
    let best_error = error
    let best_bias = code
  end
  let code = code + 1
end
let code = 0
while code < 8
  alterparam bias_code = $&best_bias
  alterparam cap_code = $&code
  reset
  sp lin 1 2.6e9 2.6e9
  let s11 = abs(s_1_1)
  if s11 < best_s11
    let best_s11 = s11
    let best_cap = code
  end
  let code = code + 1
end
alterparam bias_code = $&best_bias
alterparam cap_code = $&best_cap
reset
op
let trim_supply = -i(vsupply)
let code8_supply = reset_supply[0]
print best_bias best_cap trim_supply code8_supply
"""


def sweep_lines(name):
    return [SWEEP, f"wrdata {name} {' '.join(spice.S_NAMES)}"]


def spot_lines(name, frequency=2.6e9):
    return [f"sp lin 1 {frequency:g} {frequency:g}", f"wrdata {name} {' '.join(spice.S_NAMES)}"]


def noise_lines(name, frequency=2.6e9):
    """Output noise density of the devices across port 2 at one frequency, with port 1 as the input.

    With one point ngspice makes only the spectrum plot, which is then the current one.
    """
    return [f"noise v(rfout, vss) vport1 lin 1 {frequency:g} {frequency:g}", f"wrdata {name} onoise_spectrum"]


def codes(bias, cap):
    return [f"alterparam bias_code = {bias}", f"alterparam cap_code = {cap}", "reset"]


def measure_control(bias, cap, vdd, temp):
    lines = codes(bias, cap)[:2] + ["alterparam vdd = 1.8", "reset", "option temp = 27", "op",
                                    "let check_supply = -i(vsupply)", "print check_supply"]
    lines += [f"alterparam vdd = {vdd}", "reset", f"option temp = {temp}", "op",
              "let supply = -i(vsupply)", "let lead_nh = v(lead_probe)", "print supply lead_nh"]
    lines += spot_lines("spot.txt") + noise_lines("noise.txt") + sweep_lines("sweep_trimmed.txt")
    for n, (b, c) in enumerate(EXTREMES):
        lines += codes(b, c) + [f"option temp = {temp}"] + sweep_lines(f"sweep_extreme{n}.txt")
    lines += codes(*RESET_CODES) + [f"option temp = {temp}"] + spot_lines("spot_reset.txt")
    return "\n".join(lines)


def figures(folder, supply, vdd):
    spot, reset = spice.read_sparameters(folder, "spot.txt")[0], spice.read_sparameters(folder, "spot_reset.txt")[0]
    noise = spice.read_wrdata(Path(folder) / "noise.txt", ("onoise_spectrum",), complex_values=False)[1]["onoise_spectrum"]
    sweeps = [spice.read_sparameters(folder, name) for name in ["sweep_trimmed.txt", *(f"sweep_extreme{n}.txt" for n in range(len(EXTREMES)))]]
    worst = [twoport.worst_stability(one) for one in sweeps]
    return {
        "s21_db": measure.db20(spot[1, 0]),
        "s11_db": measure.db20(spot[0, 0]),
        "s11_untrimmed_db": measure.db20(reset[0, 0]),
        "nf_db": measure.noise_figure_db(spot[1, 0], noise[0]),
        "k_min": min(one["k_min"] for one in worst),
        "delta_max": max(one["delta_max"] for one in worst),
        "power_mw": supply * vdd * 1e3,
    }


def signoff_environment():
    """(header text, netlist path, run folder, vdd, temp) from the variables that sign-off sets."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, OSError) as error:
        raise SystemExit(f"the sign-off environment is incomplete: {error}") from None


def trim(header, netlist, folder):
    """The trim step at 27 C and 1.8 V: (bias code, cap code, supply current in A)."""
    trim_header = spice.corner_header(header, temp=27, vdd=1.8)
    log = spice.run(DECK.format(step="trim at 27 C and 1.8 V", header=trim_header, netlist=netlist,
                                control=TRIM.format(target=SUPPLY_TARGET, reset_bias=RESET_CODES[0])), folder, "trim")
    found = spice.read_values(log, ("best_bias", "best_cap", "trim_supply", "code8_supply"))
    bias, cap = int(round(found["best_bias"])), int(round(found["best_cap"]))
    print(f"trim_bias_code = {bias}")
    print(f"trim_cap_code = {cap}")
    print(f"trim_supply_ma = {found['trim_supply'] * 1e3:.6f}")
    print(f"target_offset_pct = {(found['code8_supply'] / SUPPLY_TARGET - 1) * 100:.4f}")
    return bias, cap, found["trim_supply"]


def main():
    header, netlist, folder, vdd, temp = signoff_environment()
    bias, cap, trim_supply = trim(header, netlist, folder)

    log = spice.run(DECK.format(step=f"measure at {temp:g} C and {vdd:g} V", header=header, netlist=netlist,
                                control=measure_control(bias, cap, vdd, temp)), folder, "measure")
    again = spice.read_values(log, ("check_supply", "supply", "lead_nh"))
    if abs(again["check_supply"] / trim_supply - 1) > AGREEMENT:
        print(f"trimmed: the measure step draws {again['check_supply']:.9e} A at 27 C and 1.8 V where the trim "
              f"step drew {trim_supply:.9e} A, so the two did not see the same circuit", file=sys.stderr)
        return 1
    print(f"lead_nh = {again['lead_nh']:.6g}")
    for name, value in figures(folder, again["supply"], vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
