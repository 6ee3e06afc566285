"""Simultaneous conjugate match of the amplifier at 2.6 GHz, from its simulated two-port, and the
budget of both bands at the four corners.

The two-port runs from RFIN, with the pad, the macro as extracted (ESD diodes, Cdc, RB, the bank,
its wiring) and the package in place, to the drain, with Rq and the drain feed in place. Co is
drawn in the macro, so it hangs on the drain with RFOUT open, and the two-port carries Co's bottom
plate (about 29 fF through 588 fF) at the drain, which the output network sized here counts once
more. A bias tee of the measurement (1 uH, 1 uF) feeds the drain and keeps the port's DC out. The band budget runs the
whole amplifier with the board network, as the captrim bench does, at every cap code.

The board network (Lsh at the source side, then Lg) is sized on the impedance at RFIN of the whole
amplifier with the mixer buffer's port at RFOUT, at tt and each band's centre at its reset cap code.
--centre then runs the trim of the typical die at a few values of Lg, as the trimmed bench does.
"""

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

import numpy as np

from numtune import gate, lnetwork, model, spice, trim, trimmed, twoport, wiring
from numtune.design import BAND_CENTRES, BAND_CHANNELS, BAND_EDGES, RESET_CAPS, RESET_CODES

FREQUENCY = 2.6e9
COIL_Q = 6
COIL_OXIDE = 25e-6
CO_ESR = 0.5
BOARD_Q = 30

COMMON = """
{cells}
.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/spice/numtune_blocks.spice
.include $ROOT/benches/surroundings.spice
"""

# Bias tee and ports of the measurement, from the input node to the drain
FIXTURE = """
Lchoke vdd_rf d 1u
Cblock_out d out_port 1u
Cblock_in in_port {input} 1u
Vport1 in_port 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out_port vss dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
{runs}
.endc
.end
"""

TWO_PORT = """numtune match two-port
.include $ROOT/benches/defaults.spice
{header}{common}
Xmacro rfin rfout_open s d vdd_rf vdd vss iref b0 b1 b2 b3 c0 c1 c2 c3 numtune_macro
XLs s vss vss coil_onchip l={ls}n q=6
* RFIN's DC return, which Lg gives it on the board; without it the pad floats behind the ESD diodes
Lreturn rfin 0 1u
"""

GATE = """numtune match gate
.include $ROOT/benches/defaults.spice
{header}{common}
Xbias iref b0 b1 b2 b3 rep vcas vdd vss lna_bias
Xrb g rep vss gate_bias
Xcore g s d vcas rep vss lna_core
XLs s vss vss coil_onchip l={ls}n q=6
Xdrain vdd vdd_rf d vss numtune_drain
* RFIN is held at ground through 50 ohm, as Lg and the source hold it in the bench
Rsource rfin 0 50
"""

# The core alone with an ideal replica feed, for the sweep of the room against the kit's levers
SWEEP = """numtune match room sweep
{header}
.include $ROOT/spice/coils.spice
.param fingers=50 core=5m ls=1.5
XM1 casc g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W={{4*fingers}} nf={{fingers}} ad={{0.58*fingers}} as={{0.6*fingers}} pd={{4.3*fingers}} ps={{4.46*fingers}} nrd=0 nrs=0 sa=0 sb=0 sd=0
XM2 vdd vcas casc 0 sky130_fd_pr__nfet_01v8 L=0.15 W={{4*fingers}} nf={{fingers}} ad={{0.58*fingers}} as={{0.6*fingers}} pd={{4.3*fingers}} ps={{4.46*fingers}} nrd=0 nrs=0 sa=0 sb=0 sd=0
XM1r xr rep rsrc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XM2r rep vcas xr 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Rrep rsrc 0 {{4.08*ls*fingers/1.5}}
Vsup vdd 0 1.8
Irep vdd rep dc {{core/fingers}}
Vcas vcas 0 1.2
Rb rep gate_bias 60k
Vrb gate_bias g 0
XLs s lead 0 coil_onchip l={{ls*1n}} q=6
Llead lead 0 0.1n
Iin 0 g dc 0 ac 1
.control
set num_threads=1
foreach n {fingers}
  foreach i {currents}
    foreach l {coils}
      alterparam fingers=$n
      alterparam core=$i
      alterparam ls=$l
      reset
      ac lin 1 {frequency} {frequency}
      let z = v(g) / (1 + i(vrb))
      let r = real(z)
      let x = imag(z)
      echo "point $n $i $l $&r $&x"
    end
  end
end
.endc
.end
"""


# The whole amplifier from RFIN, with the pad and package, into the mixer buffer's port
INPUT = """numtune match input at RFIN
.include $ROOT/benches/defaults.spice
{header}{cells}
.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/benches/surroundings.spice
Xlna rfin rfout vdd vss iref b0 b1 b2 b3 c0 c1 c2 c3 numtune_lna
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set numdgt=10
{runs}
.endc
.end
"""

# The whole amplifier between the 50 ohm source and the mixer buffer's port, at one corner
BAND_DECK = """numtune match band budget at {corner}
.include $ROOT/benches/defaults.spice
{header}{board}{cells}
.include $ROOT/benches/environment.spice
.include $ROOT/benches/ports.spice
.control
set num_threads=1
set numdgt=8
{runs}
.endc
.end
"""
CAP_CODES = model.CAP_CODES
WIDE = (481, 2.0e9, 3.2e9)
CHANNELS = BAND_CHANNELS[1]
WORKERS = 2


def board_lines(lg_nh=None, lsh_nh=None):
    """Parameter lines that set the board's coils, where given."""
    values = [f"{name}={value:g}" for name, value in (("lg_nh", lg_nh), ("lsh_nh", lsh_nh)) if value is not None]
    return f".param {' '.join(values)}\n" if values else ""


def band_budget(netlists, folder, corner, lg_nh=None, lsh_nh=None):
    """{cap code: (S11 minimum in Hz, S11 at 2.6 GHz in dB, worst S11 over the 2.4 GHz band in dB)}
    of the whole amplifier at one corner, at the reset bias code."""
    header = spice.header(corner["process"], corner["temp"], corner["vdd"], rescap=corner["rescap"])
    runs = []
    for code in CAP_CODES:
        runs += model.code_lines("c", 4, code, corner["vdd"])
        runs += [f"sp lin {WIDE[0]} {WIDE[1]:g} {WIDE[2]:g}", f"wrdata wide{code}.txt s_1_1",
                 f"sp lin {CHANNELS} {BAND_EDGES[1][0]:g} {BAND_EDGES[1][1]:g}", f"wrdata band{code}.txt s_1_1"]
    deck = BAND_DECK.format(corner=corner["name"], header=header, board=board_lines(lg_nh, lsh_nh),
                            cells=spice.cell_includes(netlists), runs="\n".join(runs))
    folder = Path(folder) / corner["name"]
    spice.run(deck, folder, "band")
    found = {}
    for code in CAP_CODES:
        frequency, wide = spice.read_wrdata(folder / f"wide{code}.txt", ("s_1_1",))
        magnitude = abs(wide["s_1_1"])
        centre = int(np.argmin(abs(frequency - BAND_CENTRES[0])))
        band = abs(spice.read_wrdata(folder / f"band{code}.txt", ("s_1_1",))[1]["s_1_1"])
        found[code] = (float(frequency[np.argmin(magnitude)]), 20 * math.log10(magnitude[centre]),
                       20 * math.log10(max(band)))
    return found


def band_report(budgets, lg_nh, lsh_nh):
    lines = [f"band budget, whole amplifier with Lsh {lsh_nh:g} nH and Lg {lg_nh:g} nH, bias code {RESET_CODES[0]}: "
             f"S11 minimum (GHz), S11 at 2.6 GHz (dB), worst S11 over 2.400 to 2.4835 GHz (dB)"]
    lines.append("code " + "".join(f"{name:>26}" for name in budgets))
    for code in CAP_CODES:
        lines.append(f"{code:4d} " + "".join(f"{one[code][0] / 1e9:10.4f} {one[code][1]:7.2f} {one[code][2]:7.2f}"
                                              for one in budgets.values()))
    for name, one in budgets.items():
        centre = min(CAP_CODES, key=lambda code: one[code][1])
        band = min(CAP_CODES, key=lambda code: one[code][2])
        lines.append(f"{name}: code 0 minimum at {one[0][0] / 1e9:.4f} GHz; best at 2.6 GHz code {centre} "
                     f"({one[centre][1]:.2f} dB); best over the band code {band} ({one[band][2]:.2f} dB)")
    return "\n".join(lines)


def die_input(netlists, folder):
    """[(frequency, S at RFIN and RFOUT)] of the whole amplifier at tt, at each band's centre and
    reset cap code, with the reset bias code."""
    runs = []
    for band, (centre, code) in enumerate(zip(BAND_CENTRES, RESET_CAPS)):
        runs += model.code_lines("c", 4, code, 1.8)
        runs += [f"sp lin 1 {centre:g} {centre:g}", f"wrdata input{band}.txt {' '.join(spice.S_NAMES)}"]
    spice.run(INPUT.format(header=spice.header(), cells=spice.cell_includes(netlists), runs="\n".join(runs)),
              folder, "input")
    return [(centre, spice.read_sparameters(folder, f"input{band}.txt")[0]) for band, centre in enumerate(BAND_CENTRES)]


def board_network(points, coil_q=BOARD_Q):
    """The board network from the die's S-parameters at the bands' centres: per band the lossless
    L-network onto the conjugate of the die's input impedance, and the fixed parts with lossy coils
    that give the least worst S11 over the bands, for a shunt coil and for a shunt capacitor."""
    bands = []
    for frequency, s in points:
        z_die = twoport.impedance(s[0, 0])
        gamma_g, _ = twoport.simultaneous_match(s)
        wanted = z_die.conjugate()
        bands.append(dict(frequency=frequency, z_die=z_die, z_g=twoport.impedance(gamma_g),
                          coil=lnetwork.conjugate_source(wanted, frequency, "L"),
                          capacitor=lnetwork.conjugate_source(wanted, frequency, "C")))
    fits = {}
    for kind, name in (("L", "coil"), ("C", "capacitor")):
        singles = [band[name] for band in bands]
        if any(one is None for one in singles):
            continue
        start = (math.fsum(one[0] for one in singles) / len(singles), math.fsum(one[1] for one in singles) / len(singles))
        fits[name] = lnetwork.fit_source([band["z_die"] for band in bands], [band["frequency"] for band in bands],
                                         start, coil_q, kind)
    return bands, fits


def board_report(bands, fits, lsh_nh, lg_nh, coil_q=BOARD_Q):
    lines = [f"input at RFIN, tt, bias code {RESET_CODES[0]}, mixer buffer's port at RFOUT:"]
    for band, code in zip(bands, RESET_CAPS):
        line = (f"  {band['frequency'] / 1e9:g} GHz, cap code {code}: Z_in {band['z_die']:.2f} ohm, simultaneous "
                f"conjugate Z_G {band['z_g']:.2f} ohm")
        if band["coil"]:
            line += f"; lossless L-network Lsh {band['coil'][0] * 1e9:.2f} nH, Lg {band['coil'][1] * 1e9:.2f} nH"
        if band["capacitor"]:
            line += f" (or Csh {band['capacitor'][0] * 1e12:.3f} pF, Lg {band['capacitor'][1] * 1e9:.2f} nH)"
        lines.append(line)
    for name, (shunt, series, worst) in fits.items():
        value = f"Lsh {shunt * 1e9:.2f} nH" if name == "coil" else f"Csh {shunt * 1e12:.3f} pF"
        lines.append(f"board network for both bands, coils at Q {coil_q:g}, shunt {name}: {value}, Lg {series * 1e9:.2f} nH, "
                     f"worst S11 at the centres {20 * math.log10(worst):.2f} dB")
    bench = [abs(lnetwork.source_reflection(lsh_nh * 1e-9, lg_nh * 1e-9, band["z_die"], band["frequency"], coil_q))
             for band in bands]
    lines.append(f"the bench's board network, Lsh {lsh_nh:g} nH and Lg {lg_nh:g} nH at Q {coil_q:g}: S11 "
                 + ", ".join(f"{20 * math.log10(one):.2f} dB at {band['frequency'] / 1e9:g} GHz" for one, band in zip(bench, bands)))
    return "\n".join(lines)


def centre(netlists, folder, lg_values, lsh_nh):
    """{Lg in nH: the typical die's Trim} with the tester's board network at Lg and Lsh, trimmed by
    the production procedure with the typical model as the trimmed bench does, at tt, 27 C and 1.8 V."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(spice.cell_includes(netlists) + "\n")
    # the die with M1's gate resistance, as the trimmed bench simulates it
    cells = gate.counted(cells, folder)

    def one(lg_nh):
        header = spice.header("tt", 27.0, 1.8) + board_lines(lg_nh, lsh_nh)
        where = folder / f"lg{lg_nh:g}"
        measurement, _ = trimmed.tester(header, cells, where, search=False)
        typical = model.Model(model.simulate(header, cells, where / "typical", tag="typical",
                                             sweep=model.TRIM_SWEEP, noise=False))
        return trim.trim(measurement, typical)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(lg_values, pool.map(one, lg_values)))


def centre_report(found, lsh_nh):
    lines = [f"trim of the typical die with Lsh {lsh_nh:g} nH: Lg nH, bias code, cap codes of the 2.6 and 2.44 GHz bands, "
             f"offset fF"]
    lines += [f"  {lg:6.3f} {one.bias_code:3d} {one.cap_codes[0]:3d} {one.cap_codes[1]:3d} {one.offset * 1e15:8.2f}"
              for lg, one in sorted(found.items())]
    centred = sorted(lg for lg, one in found.items() if tuple(one.cap_codes) == tuple(RESET_CAPS))
    if centred:
        lines.append(f"reset cap codes {RESET_CAPS[0]} and {RESET_CAPS[1]} from Lg {centred[0]:g} to {centred[-1]:g} nH; "
                     f"centre {(centred[0] + centred[-1]) / 2:g} nH")
    else:
        lines.append(f"no Lg of these trims the typical die to cap codes {RESET_CAPS[0]} and {RESET_CAPS[1]}")
    return "\n".join(lines)


def simulate(netlists, folder, ls_nh):
    common = COMMON.format(cells=spice.cell_includes(netlists))
    values = dict(header=spice.header(), common=common, ls=ls_nh)
    names = " ".join(spice.S_NAMES)
    runs = "\n".join(f"alterparam cap_code = {code}\nreset\nsp lin 1 {FREQUENCY} {FREQUENCY}\nwrdata code{code}.txt {names}"
                     for code in CAP_CODES)
    spice.run(TWO_PORT.format(**values) + FIXTURE.format(input="rfin", runs=runs), folder, "twoport")
    gate_run = f"sp lin 1 {FREQUENCY} {FREQUENCY}\nwrdata gate.txt {names}"
    spice.run(GATE.format(**values) + FIXTURE.format(input="g", runs=gate_run), folder, "gate")
    two_ports = [spice.read_sparameters(folder, f"code{code}.txt")[0] for code in CAP_CODES]
    return two_ports, spice.read_sparameters(folder, "gate.txt")[0]


def room_sweep(folder, fingers=(30, 50, 80), currents=(5e-3, 6.5e-3, 8e-3), coils=(1.0, 1.5, 2.5)):
    """Rin, Cin and the room (sqrt(Rin/50) - 1) Cin of the core alone, against M1's fingers of 4 um,
    the core current and Ls."""
    log = spice.run(SWEEP.format(header=spice.header(), fingers=" ".join(map(str, fingers)),
                                 currents=" ".join(f"{one:g}" for one in currents), coils=" ".join(map(str, coils)),
                                 frequency=FREQUENCY), folder, "sweep")
    omega = 2 * math.pi * FREQUENCY
    points = []
    for line in log.splitlines():
        if line.startswith("point "):
            _, count, current, coil, resistance, reactance = line.split()
            resistance, reactance = float(resistance), float(reactance)
            capacitance = -1 / (omega * reactance) if reactance < 0 else math.nan
            points.append((int(count), float(current), float(coil), resistance, capacitance,
                           (math.sqrt(max(resistance / 50, 1)) - 1) * capacitance))
    if len(points) != len(fingers) * len(currents) * len(coils):
        raise spice.SimulationError(f"the room sweep gave {len(points)} points of {len(fingers) * len(currents) * len(coils)}")
    return points


def design(two_ports, gate, cdc, lg, lsh):
    omega = 2 * math.pi * FREQUENCY
    floor = two_ports[0]
    factors = twoport.stability(floor)
    gamma_g, gamma_l = twoport.simultaneous_match(floor)
    z_g, z_l = twoport.impedance(gamma_g), twoport.impedance(gamma_l)
    z_gate = twoport.impedance(gate[0, 0])
    rin, cin = z_gate.real, -1 / (omega * z_gate.imag)
    y_rfin = 1 / twoport.impedance(floor[0, 0])
    fixed = (y_rfin - 1 / (z_gate + 1 / (1j * omega * cdc))).imag / omega
    bank = [(1 / twoport.impedance(one[0, 0]) - y_rfin).imag / omega for one in two_ports]
    source = [one for one in lnetwork.synthesise(z_g) if one.series > 0 and one.shunt < 0 and one.shunt_side == "device"]
    load = [one for one in lnetwork.synthesise(z_l) if one.series < 0 and one.shunt > 0 and one.shunt_side == "device"]

    # The output network with the coil's loss, at the reset cap code and with the board network as the bench has it
    z_source = lnetwork.source_impedance(lsh, lg, FREQUENCY, BOARD_Q)
    device = twoport.abcd(two_ports[RESET_CODES[1]])
    lossless = [lnetwork.element(load[0].shunt, FREQUENCY)[1], lnetwork.element(load[0].series, FREQUENCY)[1]] if load else None
    lossy = lnetwork.lossy_output(device, z_source, FREQUENCY, COIL_Q, CO_ESR, start=lossless, oxide=COIL_OXIDE)
    lossless_gain = None
    if lossless:
        chain = device @ lnetwork.output_chain(*lossless, FREQUENCY, COIL_Q, CO_ESR, oxide=COIL_OXIDE)
        lossless_gain = twoport.transducer_gain(chain, z_source)
    return dict(k=factors["k"], delta=abs(factors["delta"]), gamma_g=gamma_g, gamma_l=gamma_l, z_g=z_g, z_l=z_l,
                series_only_l=z_g.imag / omega if z_g.imag > 0 else math.nan,
                series_only_gamma=abs(twoport.reflection(complex(z_g.real, 0))),
                mag_db=twoport.db(twoport.maximum_available_gain(floor)), rin=rin, cin=cin, fixed=fixed, bank=bank,
                room=(math.sqrt(max(rin / 50, 1)) - 1) * cin, source=source, load=load, lossy=lossy,
                lossless=lossless, lossless_gain=lossless_gain)


def shunt_code(bank, wanted):
    """The cap code whose added capacitance is nearest the wanted shunt capacitance, or None."""
    if wanted <= bank[0] - (bank[1] - bank[0]) / 2 or wanted >= 2 * bank[-1] - bank[-2]:
        return None
    return min(range(len(bank)), key=lambda code: abs(bank[code] - wanted))


def report(result, routes, sweep):
    lines = [
        f"two-port at {FREQUENCY / 1e9:g} GHz, cap code 0: K {result['k']:.3f}, |delta| {result['delta']:.3f}, MAG {result['mag_db']:.2f} dB",
        f"Gamma_G {result['gamma_g']:.4f}, Z_G {result['z_g']:.2f} ohm (Re(Z_G) {result['z_g'].real:.1f} ohm)",
        f"Gamma_L {result['gamma_l']:.4f}, Z_L {result['z_l']:.2f} ohm",
        f"core at the gate: Rin {result['rin']:.1f} ohm, Cin {result['cin'] * 1e15:.0f} fF",
        "the macro's wiring outside the cells, from its extraction, to ground: "
        + ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in routes[0].items()),
        "  and between its nets (1 fF or more; G-RFIN and DRN-RFOUT are the plates of Cdc and Co as Magic "
        "extracts them beside the MIM devices): "
        + ", ".join(f"{a}-{b} {value * 1e15:.1f} fF" for (a, b), value in routes[1].items() if value >= 1e-15),
        f"fixed shunt capacitance at RFIN and G (pad, ESD, Cdc plate, bank at code 0, wiring) {result['fixed'] * 1e15:.0f} fF "
        f"against a room of (sqrt(Rin/50) - 1) Cin = {result['room'] * 1e15:.0f} fF",
        "bank, added to code 0: " + ", ".join(f"code {code} {value * 1e15:.0f} fF" for code, value in enumerate(result["bank"])),
    ]
    if result["source"]:
        for one in result["source"]:
            series, shunt = lnetwork.element(one.series, FREQUENCY), lnetwork.element(one.shunt, FREQUENCY)
            code = shunt_code(result["bank"], shunt[1])
            where = f"cap code {code}" if code is not None else "outside the bank's range"
            lines.append(f"input: series {series[0]} {series[1] * 1e9:.2f} nH, shunt {shunt[0]} {shunt[1] * 1e15:.1f} fF across "
                         f"the device beyond code 0, which is {where}")
    else:
        lines.append(f"input: Z_G has {result['z_g'].real:.1f} ohm, below 50 ohm, so no shunt capacitor on chip fits; "
                     f"Lg alone would be {result['series_only_l'] * 1e9:.2f} nH and leave |Gamma| "
                     f"{result['series_only_gamma']:.3f} ({20 * math.log10(result['series_only_gamma']):.1f} dB) at code 0")
    for one in result["load"]:
        series, shunt = lnetwork.element(one.series, FREQUENCY), lnetwork.element(one.shunt, FREQUENCY)
        lines.append(f"output, lossless conjugate match: series {series[0]} {series[1] * 1e15:.0f} fF, shunt {shunt[0]} "
                     f"{shunt[1] * 1e9:.3f} nH across the device")
    lossy = result["lossy"]
    lines.append(f"output, most power into 50 ohm with Ld at Q {COIL_Q} and Co with {CO_ESR} ohm (cap code {RESET_CODES[1]}): "
                 f"Ld {lossy.inductance * 1e9:.3f} nH, Co {lossy.capacitance * 1e15:.0f} fF, transducer gain "
                 f"{twoport.db(lossy.gain):.2f} dB")
    lines.append(f"  loss in the output network: Ld {-10 * math.log10(1 - lossy.coil_loss):.2f} dB, "
                 f"Co {-10 * math.log10(1 - lossy.capacitor_loss):.3f} dB")
    if result["lossless_gain"] is not None:
        lines.append(f"  the lossless sizing built with the same lossy parts gives {twoport.db(result['lossless_gain']):.2f} dB")
    best = max(sweep, key=lambda point: point[5])
    lines.append("room sweep of the core alone (M1 fingers of 4 um, core current, Ls): Rin ohm, Cin fF, room fF")
    for point in sweep:
        lines.append(f"  {point[0]:3d} fingers {point[1] * 1e3:4.1f} mA {point[2]:3.1f} nH: {point[3]:6.1f} {point[4] * 1e15:5.0f} "
                     f"{point[5] * 1e15:5.0f}")
    lines.append(f"largest room {best[5] * 1e15:.0f} fF ({best[0]} fingers, {best[1] * 1e3:.1f} mA, {best[2]:.1f} nH)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/match", help="run folder")
    parser.add_argument("--ls-nh", type=float, default=None, help="degeneration coil, as in numtune_lna")
    parser.add_argument("--cdc-pf", type=float, default=3.0, help="Cdc, for the fixed-capacitance estimate")
    parser.add_argument("--lg-nh", type=float, default=None, help="series board coil, else the bench default")
    parser.add_argument("--lsh-nh", type=float, default=None, help="shunt board coil, else the bench default")
    parser.add_argument("--bands-only", action="store_true", help="the band budget alone")
    parser.add_argument("--centre", action="store_true",
                        help="trim the typical die at Lg around its default (or --lg-values) and print its codes")
    parser.add_argument("--lg-values", type=float, nargs="+", help="Lg in nH for --centre")
    args = parser.parse_args(argv)
    ls_nh = args.ls_nh if args.ls_nh is not None else model._top_parameter("numtune_lna", "ls_nh")
    lg_nh = args.lg_nh if args.lg_nh is not None else bench_parameter("lg_nh")
    lsh_nh = args.lsh_nh if args.lsh_nh is not None else bench_parameter("lsh_nh")
    folder = Path(args.out)
    netlists = spice.leaf_netlists()
    print(f"cells: {spice.describe(netlists)}")
    if args.centre:
        values = args.lg_values or [round(lg_nh + step * 0.05, 3) for step in range(-5, 6)]
        print(centre_report(centre(netlists, folder / "centre", values, lsh_nh), lsh_nh))
        return 0
    if not args.bands_only:
        two_ports, gate = simulate(netlists, folder, ls_nh)
        result = design(two_ports, gate, args.cdc_pf * 1e-12, lg_nh * 1e-9, lsh_nh * 1e-9)
        print(report(result, routes(netlists), room_sweep(folder)))
        print(board_report(*board_network(die_input(netlists, folder)), lsh_nh, lg_nh))

    table = spice.corners()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(band_budget, netlists, folder / "bands", corner, args.lg_nh, args.lsh_nh) for corner in table]
        budgets = {corner["name"]: run.result() for corner, run in zip(table, runs)}
    print(band_report(budgets, lg_nh, lsh_nh))
    return 0


def bench_parameter(name):
    """A default of the bench surroundings."""
    found = re.search(rf"\b{re.escape(name)}=([-+0-9.eE]+)", (spice.ROOT / "benches" / "defaults.spice").read_text())
    if not found:
        raise SystemExit(f"match: benches/defaults.spice sets no {name}")
    return float(found.group(1))


def routes(netlists):
    """(shunt, coupling) of the macro's wiring outside the leaf cells, from its extraction."""
    return wiring.wiring(list(netlists.values()))


if __name__ == "__main__":
    sys.exit(main())
