"""Trimmed bench: trim at 27 C and 1.8 V, then measure both bands at the corner with the codes held.

Run by sign-off as a command bench. The trim step simulates the tester's measurement of the die at
27 C and 1.8 V (supply current and S11 at the reset codes), and the production procedure picks the
bias code and one cap code per band from it with the typical model, simulated at tt inside this run.
The same ngspice process also searches the codes directly (the bias code nearest the target, then
the cap code of lowest S11 at 2.6 GHz and the 2.4 GHz band's code of lowest worst S11 over its
channels), and both sets are printed. The measure step, a second process on the same netlist and
seed, first repeats the tester's operating point and stops unless the supply current agrees to 1e-4,
then measures both bands at the corner with the procedure's codes. The trim step runs on the
tester's board network (nominal parts at Q 30), and the measure step on the board's, which a row may
set off the tester's.
"""

import os
import sys
from pathlib import Path


from numtune import gate, measure, model, spice, trim, twoport
from numtune.design import BAND_CENTRES, BAND_CHANNELS, BAND_EDGES, RESET_BIAS, RESET_CAPS, RESET_CODES, SUPPLY_TARGET

EXTREMES = ((0, 0), (0, 15), (15, 0), (15, 15))
BOARD_PARTS = ("board_lsh", "board_lsh_q", "board_lg", "board_lg_q")

# The tester's board network, the nominal parts at Q 30. The sign-off header keeps a row's `at` in
# the trim step too, so these lines follow it and win.
TESTER_BOARD = ".param board_tol_pct=0 board_q=30\n"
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

# Code pins are set by altering their drivers, because a reset reloads the kit's models. The
# search loops take the codes from vectors, so the bits are worked out in ngspice.
CODE_BITS = """
let b0 = {vdd} * (floor({bias}/1) - 2*floor({bias}/2))
let b1 = {vdd} * (floor({bias}/2) - 2*floor({bias}/4))
let b2 = {vdd} * (floor({bias}/4) - 2*floor({bias}/8))
let b3 = {vdd} * (floor({bias}/8) - 2*floor({bias}/16))
let c0 = {vdd} * (floor({cap}/1) - 2*floor({cap}/2))
let c1 = {vdd} * (floor({cap}/2) - 2*floor({cap}/4))
let c2 = {vdd} * (floor({cap}/4) - 2*floor({cap}/8))
let c3 = {vdd} * (floor({cap}/8) - 2*floor({cap}/16))
alter vb0 dc = $&b0
alter vb1 dc = $&b1
alter vb2 dc = $&b2
alter vb3 dc = $&b3
alter vc0 dc = $&c0
alter vc1 dc = $&c1
alter vc2 dc = $&c2
alter vc3 dc = $&c3
"""

# The search's vectors are made before the first analysis, so that they live in the constants
# plot: made later, they vanish when the next analysis makes its own plot.
TRIM = """
let best_bias = 0
let best_error = 1
let best_cap = 0
let best_s11 = 10
let best_cap_band = 0
let best_s11_band = 10
let rises = 0
let rises_band = 0
let last = 10
let last_band = 10
let cap = {reset_cap}
let code = 0
let low = 0
let high = 15

* the tester's measurement at the reset codes
op
let tester_supply = -i(vsupply)
print tester_supply
let tester_lsh_nh = v(board_lsh_probe)
let tester_lg_nh = v(board_lg_probe)
print tester_lsh_nh tester_lg_nh
sp lin 3 2.45e9 2.75e9
wrdata tester.txt s_1_1

* direct search: the bias code by bisection, because the supply current rises with the code
while high - low > 1
  let code = floor((low + high) / 2)
{bits_code_cap}
  op
  if -i(vsupply) < {target}
    let low = code
  else
    let high = code
  end
end
let code = low
{bits_code_cap}
op
let best_bias = low
let best_error = abs(-i(vsupply) - {target})
let code = high
{bits_code_cap}
op
if abs(-i(vsupply) - {target}) < best_error
  let best_bias = high
end
* S11 at 2.6 GHz and the worst S11 over the channels each have a single minimum over the codes
* (captrim and the model records show it), so each scan stops two codes after its values have
* begun to rise, which spares the sweeps past it
let code = 0
while code < 16
{bits_best_code}
  if rises < 2
    sp lin 1 {centre:g} {centre:g}
    let s11_centre = abs(s_1_1)
    if s11_centre < best_s11
      let best_s11 = s11_centre
      let best_cap = code
    end
    if s11_centre > last
      let rises = rises + 1
    else
      let rises = 0
    end
    let last = s11_centre
  end

  * each sp makes a plot of its own, so the centre is judged before the channels' sweep
  if rises_band < 2
    sp lin {channels} {band_low:g} {band_high:g}
    let s11_band = vecmax(abs(s_1_1))
    if s11_band < best_s11_band
      let best_s11_band = s11_band
      let best_cap_band = code
    end
    if s11_band > last_band
      let rises_band = rises_band + 1
    else
      let rises_band = 0
    end
    let last_band = s11_band
  end
  let code = code + 1
end
print best_bias best_cap best_cap_band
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


def codes(bias, cap, vdd):
    return model.code_lines("b", 4, bias, vdd) + model.code_lines("c", 4, cap, vdd)


# Band 0 files carry no suffix, band 1 files the suffix _2g4, as do its figures
SUFFIXES = ("", "_2g4")
CHANNELS = BAND_CHANNELS[1]


def band_lines(band, bias, cap, vdd):
    """Spot S-parameters and noise at the band's centre and the K sweep at its trimmed codes; band 1
    also sweeps its channels."""
    suffix, centre = SUFFIXES[band], BAND_CENTRES[band]
    lines = codes(bias, cap, vdd) + spot_lines(f"spot{suffix}.txt", centre) + noise_lines(f"noise{suffix}.txt", centre)
    lines += sweep_lines(f"sweep_trimmed{suffix}.txt")
    if band == 1:
        low, high = BAND_EDGES[1]
        lines += [f"sp lin {CHANNELS} {low:g} {high:g}", f"wrdata channels{suffix}.txt {' '.join(spice.S_NAMES)}"]
    return lines


def measure_control(bias, caps, vdd, temp):
    """At 27 C and 1.8 V the reset codes first, as the tester had them, then both bands at the corner."""
    lines = ["alterparam vdd = 1.8", "reset", "option temp = 27", "op", "let check_supply = -i(vsupply)",
             "print check_supply"]
    lines += [f"alterparam vdd = {vdd}", "reset", f"option temp = {temp}"] + codes(bias, caps[0], vdd)
    lines += ["op", "let supply = -i(vsupply)", "let lead_nh = v(lead_probe)", "let pad_ff = v(pad_probe)",
              "print supply lead_nh pad_ff"]
    lines += [f"let {name} = v({name}_probe)" for name in BOARD_PARTS] + [f"print {' '.join(BOARD_PARTS)}"]
    for band in (0, 1):
        lines += band_lines(band, bias, caps[band], vdd)
    for n, (b, c) in enumerate(EXTREMES):
        lines += codes(b, c, vdd) + sweep_lines(f"sweep_extreme{n}.txt")
    for band in (0, 1):
        lines += codes(RESET_BIAS, RESET_CAPS[band], vdd) + spot_lines(f"spot_reset{SUFFIXES[band]}.txt", BAND_CENTRES[band])
    return "\n".join(lines)


def figures(folder, supply, vdd):
    extremes = [twoport.worst_stability(spice.read_sparameters(folder, f"sweep_extreme{n}.txt")) for n in range(len(EXTREMES))]
    found = {}
    for suffix in SUFFIXES:
        spot = spice.read_sparameters(folder, f"spot{suffix}.txt")[0]
        reset = spice.read_sparameters(folder, f"spot_reset{suffix}.txt")[0]
        noise = spice.read_wrdata(Path(folder) / f"noise{suffix}.txt", ("onoise_spectrum",),
                                  complex_values=False)[1]["onoise_spectrum"]
        worst = [twoport.worst_stability(spice.read_sparameters(folder, f"sweep_trimmed{suffix}.txt"))] + extremes
        found.update({
            f"s21{suffix}_db": measure.db20(spot[1, 0]),
            f"s11{suffix}_db": measure.db20(spot[0, 0]),
            f"s11{suffix}_untrimmed_db": measure.db20(reset[0, 0]),
            f"nf{suffix}_db": measure.noise_figure_db(spot[1, 0], noise[0]),
            f"k{suffix}_min": min(one["k_min"] for one in worst),
            f"delta{suffix}_max": max(one["delta_max"] for one in worst),
        })
    channels = spice.read_sparameters(folder, f"channels{SUFFIXES[1]}.txt")
    found[f"s11{SUFFIXES[1]}_worst_db"] = max(measure.db20(one[0, 0]) for one in channels)
    found["power_mw"] = supply * vdd * 1e3
    return found


def signoff_environment():
    """(header text, netlist path, run folder, vdd, temp) from the variables that sign-off sets."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, OSError) as error:
        raise SystemExit(f"the sign-off environment is incomplete: {error}") from None


def tester(header, netlist, folder, search=True):
    """The trim step at 27 C and 1.8 V on the die: the tester's measurement at the reset codes as
    the production procedure reads it, and the codes of the direct search (None without it)."""
    trim_header = spice.corner_header(header, temp=27, vdd=1.8) + TESTER_BOARD
    loop = dict(vdd=1.8, bias="code", cap="cap")
    control = TRIM.format(reset_cap=RESET_CODES[1], target=SUPPLY_TARGET, centre=BAND_CENTRES[0],
                          channels=BAND_CHANNELS[1], band_low=BAND_EDGES[1][0], band_high=BAND_EDGES[1][1],
                          bits_code_cap=CODE_BITS.format(**loop),
                          bits_best_code=CODE_BITS.format(vdd=1.8, bias="best_bias", cap="code"))
    if not search:
        control = control[:control.index("* direct search")]
    log = spice.run(DECK.format(step="trim at 27 C and 1.8 V", header=trim_header, netlist=netlist, control=control),
                    folder, "trim")
    frequency, vectors = spice.read_wrdata(Path(folder) / "tester.txt", ("s_1_1",))
    found = spice.read_values(log, ("tester_supply", "best_bias", "best_cap", "best_cap_band") if search else ("tester_supply",))
    measurement = {"die": "simulated at 27 C and 1.8 V", "supply_ma": found["tester_supply"] * 1e3,
                   "s11": {f"{f:.4g}": {"re": value.real, "im": value.imag}
                           for f, value in zip(frequency, vectors["s_1_1"])}}
    if not search:
        return measurement, None
    return measurement, tuple(int(round(found[name])) for name in ("best_bias", "best_cap", "best_cap_band"))


def production_codes(header, netlist, folder, search=True):
    """(measurement, procedure's Trim, search codes or None): the trim that ships, for this die."""
    measurement, search_codes = tester(header, netlist, folder, search)
    typical = model.typical(Path(folder) / "typical", netlist)
    return measurement, trim.trim(measurement, typical), search_codes


def main():
    header, netlist, folder, vdd, temp = signoff_environment()
    netlist = gate.counted(netlist, folder)
    measurement, result, search = production_codes(header, netlist, folder)
    bias, caps = result.bias_code, result.cap_codes
    tester_supply = measurement["supply_ma"] * 1e-3
    print(f"trim_bias_code = {bias}")
    print(f"trim_cap_code = {caps[0]}")
    print(f"trim_cap_2g4_code = {caps[1]}")
    print(f"search_bias_code = {search[0]}")
    print(f"search_cap_code = {search[1]}")
    print(f"search_cap_2g4_code = {search[2]}")
    if (bias, *caps) != search:
        print(f"trimmed: the procedure chose codes {bias}, {caps[0]} and {caps[1]}, the direct search "
              f"{search[0]}, {search[1]} and {search[2]}")
    for note in result.notes:
        print(f"trimmed: {note}")
    print(f"trim_offset_ff = {result.offset * 1e15:.4f}")
    print(f"target_offset_pct = {(tester_supply / SUPPLY_TARGET - 1) * 100:.4f}")

    log = spice.run(DECK.format(step=f"measure at {temp:g} C and {vdd:g} V", header=header, netlist=netlist,
                                control=measure_control(bias, caps, vdd, temp)), folder, "measure")
    again = spice.read_values(log, ("check_supply", "supply", "lead_nh", "pad_ff") + BOARD_PARTS)
    if abs(again["check_supply"] / tester_supply - 1) > AGREEMENT:
        print(f"trimmed: the measure step draws {again['check_supply']:.9e} A at 27 C and 1.8 V where the trim "
              f"step drew {tester_supply:.9e} A, so the two did not see the same circuit", file=sys.stderr)
        return 1
    print(f"lead_nh = {again['lead_nh']:.6g}")
    print(f"pad_ff = {again['pad_ff']:.6g}")

    # the board's parts against the tester's
    tester_parts = spice.read_values((folder / "trim.log").read_text(), ("tester_lsh_nh", "tester_lg_nh"))
    for part in ("lsh", "lg"):
        board, nominal = again[f"board_{part}"], tester_parts[f"tester_{part}_nh"]
        print(f"tester_{part}_nh = {nominal:.6g}")
        print(f"board_{part}_nh = {board:.6g}")
        print(f"board_{part}_q = {again[f'board_{part}_q']:.6g}")
        print(f"board_{part}_offset_pct = {(board / nominal - 1) * 100:.6g}")
    for name, value in figures(folder, again["supply"], vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
