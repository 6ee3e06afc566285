"""Simultaneous conjugate match of the amplifier at 2.6 GHz, from its simulated two-port.

The two-port runs from RFIN, with the pad, ESD diodes, Cdc, RB, the bank at code 0 and the
package in place, to the drain, with Rq and the supply bond in place. A bias tee of the
measurement (1 uH, 1 uF) feeds the drain and keeps the port's DC out.
"""

import argparse
import math
import sys
from pathlib import Path


from numtune import lnetwork, spice, twoport

FREQUENCY = 2.6e9

COMMON = """
{cells}
.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/benches/surroundings.spice
"""

# Bias tee and ports of the measurement, from the input node to the drain
FIXTURE = """
Lchoke vdd d 1u
Cblock_out d out_port 1u
Cblock_in in_port {input} 1u
Vport1 in_port 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out_port vss dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1 {frequency} {frequency}
wrdata {data} {names}
.endc
.end
"""

TWO_PORT = """numtune match two-port
{header}{common}
.param cap_code=0
Xamp rfin d vdd vss iref b0 b1 b2 b3 c0 c1 c2 numtune_amp
"""

GATE = """numtune match gate
{header}{common}
.param cap_code=0
Xbias iref b0 b1 b2 b3 rep g vcas vdd vss lna_bias
Xcore g s d vcas rep vss lna_core
XLs s vss vss coil_onchip l={ls}n q=6
XRq vdd d vss sky130_fd_pr__res_high_po w=2.85 l={rq_l}
* RFIN is held at ground through 50 ohm, as Lg and the source hold it in the bench
Rsource rfin 0 50
"""


def simulate(cells, folder, ls_nh):
    common = COMMON.format(cells=spice.cell_includes(cells))
    values = dict(header=spice.header(), common=common, frequency=FREQUENCY, ls=ls_nh, rq_l=amp_parameter("rq_l"),
                  names=" ".join(spice.S_NAMES))
    spice.run(TWO_PORT.format(**values) + FIXTURE.format(input="rfin", data="twoport.txt", **values), folder, "twoport")
    spice.run(GATE.format(**values) + FIXTURE.format(input="g", data="gate.txt", **values), folder, "gate")
    two_port = spice.read_sparameters(folder, "twoport.txt")[0]
    gate = spice.read_sparameters(folder, "gate.txt")[0]
    return two_port, gate


def design(two_port, gate, cdc):
    omega = 2 * math.pi * FREQUENCY
    factors = twoport.stability(two_port)
    gamma_g, gamma_l = twoport.simultaneous_match(two_port)
    z_g, z_l = twoport.impedance(gamma_g), twoport.impedance(gamma_l)
    z_gate = twoport.impedance(gate[0, 0])
    rin, cin = z_gate.real, -1 / (omega * z_gate.imag)
    y_rfin = 1 / twoport.impedance(two_port[0, 0])
    fixed = (y_rfin - 1 / (z_gate + 1 / (1j * omega * cdc))).imag / omega
    source = [one for one in lnetwork.synthesise(z_g) if one.series > 0 and one.shunt < 0 and one.shunt_side == "device"]
    load = [one for one in lnetwork.synthesise(z_l) if one.series < 0 and one.shunt > 0 and one.shunt_side == "device"]
    # A series coil alone, where the wanted resistance is too low for a shunt capacitor on chip
    series_only = twoport.reflection(complex(z_g.real, 0))
    return dict(k=factors["k"], delta=abs(factors["delta"]), gamma_g=gamma_g, gamma_l=gamma_l, z_g=z_g, z_l=z_l,
                series_only_l=z_g.imag / omega if z_g.imag > 0 else math.nan, series_only_gamma=abs(series_only),
                mag_db=twoport.db(twoport.maximum_available_gain(two_port)), rin=rin, cin=cin, fixed=fixed,
                room=(math.sqrt(max(rin / 50, 1)) - 1) * cin, source=source, load=load)


def report(result):
    lines = [
        f"two-port at {FREQUENCY / 1e9:g} GHz: K {result['k']:.3f}, |delta| {result['delta']:.3f}, MAG {result['mag_db']:.2f} dB",
        f"Gamma_G {result['gamma_g']:.4f}, Z_G {result['z_g']:.2f} ohm",
        f"Gamma_L {result['gamma_l']:.4f}, Z_L {result['z_l']:.2f} ohm",
        f"core at the gate: Rin {result['rin']:.1f} ohm, Cin {result['cin'] * 1e15:.0f} fF",
        f"fixed shunt capacitance {result['fixed'] * 1e15:.0f} fF against a room of (sqrt(Rin/50) - 1) Cin = {result['room'] * 1e15:.0f} fF",
    ]
    if not result["source"]:
        lines.append(f"input: Z_G has {result['z_g'].real:.1f} ohm, below 50 ohm, so no shunt capacitor on chip fits; "
                     f"Lg alone would be {result['series_only_l'] * 1e9:.2f} nH and leave |Gamma| "
                     f"{result['series_only_gamma']:.3f} ({20 * math.log10(result['series_only_gamma']):.1f} dB) at code 0")
    for side, networks in (("input", result["source"]), ("output", result["load"])):
        for one in networks:
            series, shunt = lnetwork.element(one.series, FREQUENCY), lnetwork.element(one.shunt, FREQUENCY)
            lines.append(f"{side}: series {series[0]} {series[1]:.4g}, shunt {shunt[0]} {shunt[1]:.4g} across the {one.shunt_side}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cells", default="build/xschem", help="folder of the leaf netlists")
    parser.add_argument("--out", default="build/match", help="run folder")
    parser.add_argument("--ls-nh", type=float, default=None, help="degeneration coil, as in numtune_amp")
    parser.add_argument("--cdc-pf", type=float, default=3.0, help="Cdc, for the fixed-capacitance estimate")
    args = parser.parse_args(argv)
    ls_nh = args.ls_nh if args.ls_nh is not None else amp_parameter("ls_nh")
    two_port, gate = simulate(Path(args.cells).resolve(), Path(args.out), ls_nh)
    print(report(design(two_port, gate, args.cdc_pf * 1e-12)))
    return 0


def amp_parameter(name):
    """A parameter default that numtune_amp declares."""
    text = (spice.ROOT / "spice" / "numtune_lna.spice").read_text()
    amp = text[text.index(".subckt numtune_amp"):]
    for word in amp.replace("+", " ").split():
        if word.startswith(name + "="):
            return float(word.split("=")[1])
    raise SystemExit(f"match: numtune_amp declares no {name}")


if __name__ == "__main__":
    sys.exit(main())
