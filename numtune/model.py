"""numtune's model: its blocks simulated at one corner, cascaded into S21, S11, NF and supply current."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from numtune import gate, spice, twoport, wiring
from numtune.design import BAND_CENTRES, BAND_CHANNELS, BAND_EDGES, RESET_CODES

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
FREQUENCY = 2.6e9
TESTER_FREQUENCIES = (2.45e9, 2.6e9, 2.75e9)

# A sweep is one (points, start, stop) segment or a tuple of them. 2.0 to 3.2 GHz in 50 MHz
# steps holds the tester's three frequencies; the trim sweep has the tester's frequencies, the
# 2.44 GHz band's centre and its channels, where the procedure judges the band.
SWEEP = (25, 2.0e9, 3.2e9)
TESTER_SWEEP = (3, 2.45e9, 2.75e9)
TRIM_SWEEP = ((BAND_CHANNELS[1], *BAND_EDGES[1]), (1, BAND_CENTRES[1], BAND_CENTRES[1]), TESTER_SWEEP)
BIAS_CODES = range(16)
CAP_CODES = range(16)

PREAMBLE = """numtune model, {block}
.include $ROOT/benches/defaults.spice
{header}{cells}
.include $ROOT/spice/coils.spice
.include $ROOT/spice/numtune_lna.spice
.include $ROOT/spice/numtune_blocks.spice
.include $ROOT/benches/package.spice
"""

# Bias and core with the degeneration coil and the macro's wiring at the gate, source, drain and
# the bias lines, as numtune_macro wires them, and M1's gate resistance in series with the core's
# gate, which neither the kit's models nor the extraction carry. The drain is fed through a choke
# from a copy of the drain and output networks, so that it sits at its own DC voltage while the
# two-port sees no load; the bias block's draw and the drain current are read through 0 V sources.
STAGE = """
Vsupply vdd 0 {{vdd}}
Vdrain_supply vdd_drain 0 {{vdd}}
Iref 0 iref dc 100u
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Xbias iref b0 b1 b2 b3 rep vcas vdd 0 lna_bias
Xrb g rep 0 gate_bias
{gate_resistor}
Xcore g_fingers s d vcas rep 0 lna_core
XLs s 0 0 coil_onchip l={ls_nh}n q=6
{stage_wiring}
Xdrain vdd_drain vdd_rf d_feed 0 numtune_drain
XLd vdd_rf d_feed 0 coil_onchip l={ld_nh}n q=6
Xout d_feed rfout_feed numtune_output
Rload rfout_feed 0 50
Vdrain_sense d_feed d_choke 0
Lchoke d_choke d 1u
Cblock_gate port_gate g 1u
Cblock_drain port_drain d 1u
Vport1 port_gate 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port_drain 0 dc 0 ac 0 portnum 2 z0 50
"""

# Passive blocks, each on ports of its own: the board coil and the VSS bonds as series elements
# (one port, far end grounded), the pad as a shunt element at one port, and the input and output
# networks (the input with its ESD diodes) as two-ports. The drain feed with Rq also stands alone
# as a shunt one-port, for the two-port up to the drain that make match sizes the output network on.
# The board's shunt coil Lsh, at the source side of Lg, is a shunt one-port like the pad.
PASSIVE = """
Vsupply vdd 0 {{vdd}}
XLg lg 0 coil_board l={{lg_nh*(1+board_tol_pct/100)*1n}} q={{board_q}}
XLsh lsh 0 coil_board l={{lsh_nh*(1+board_tol_pct/100)*1n}} q={{board_q}}
Xbonds bonds 0 ground_bonds l={{lvss_nh*1n}}
Xpad pad 0 rf_pad
Xin in_rfin in_g vdd 0 numtune_input
Xdrain vdd out_rf out_d 0 numtune_drain
XLd out_rf out_d 0 coil_onchip l={ld_nh}n q=6
Xout out_d out_rfout numtune_output
{passive_wiring}
Cblock_out port_out_d out_d 1u
Xfeed vdd feed_rf feed_d 0 numtune_drain
Cwiring_feed_vddrf feed_rf 0 {feed_wiring}
Cblock_feed port_feed_d feed_d 1u
Vport1 lg 0 dc 0 ac 1 portnum 1 z0 50
Vport2 bonds 0 dc 0 ac 0 portnum 2 z0 50
Vport3 pad 0 dc 0 ac 0 portnum 3 z0 50
Vport4 in_rfin 0 dc 0 ac 0 portnum 4 z0 50
Vport5 in_g 0 dc 0 ac 0 portnum 5 z0 50
Vport6 port_out_d 0 dc 0 ac 0 portnum 6 z0 50
Vport7 out_rfout 0 dc 0 ac 0 portnum 7 z0 50
Vport8 port_feed_d 0 dc 0 ac 0 portnum 8 z0 50
Vport9 lsh 0 dc 0 ac 0 portnum 9 z0 50
"""

# The bank at one port, its top plate at the gate's DC voltage
BANK = """
Vsupply vdd 0 {{vdd}}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Xbank bank c0 c1 c2 c3 vdd 0 lna_capbank
Vport1 bank 0 dc {vg} ac 1 portnum 1 z0 50
* ngspice's sp wants two ports
Vport2 spare 0 dc 0 ac 0 portnum 2 z0 50
Rspare spare 0 50
"""

CONTROL = """.control
set num_threads=1
set numdgt=10
{lines}
.endc
.end
"""

# Which ports of the passive deck belong to which block
ONE_PORTS = {"board_coil": 1, "bonds": 2, "pad": 3, "drain_feed": 8, "shunt_coil": 9}
TWO_PORTS = {"input": (4, 5), "output": (6, 7)}


@dataclass
class Blocks:
    """Block simulations at one corner, temperature and supply: admittances Y and their noise
    current correlations Cy (one-sided, A^2/Hz), per frequency."""
    frequency: np.ndarray
    supply: np.ndarray            # supply current per bias code, A
    gate_voltage: float           # at the reset bias code
    stage: dict                   # bias code: (Y, Cy), each (n, 2, 2)
    bank: dict                    # cap code: (y, cy), each (n,)
    one_ports: dict               # name: (y, cy)
    two_ports: dict               # name: (Y, Cy)
    more_stage: object = None     # simulates the stage at another bias code

    def stage_at(self, code):
        if code not in self.stage:
            if self.more_stage is None:
                raise ValueError(f"the stage was not simulated at bias code {code}")
            self.stage[code] = self.more_stage(code)
        return self.stage[code]


def _names(ports, noise=True):
    kinds = ("y", "cy") if noise else ("y",)
    return [f"{kind}_{i}_{j}" for i in ports for j in ports for kind in kinds]


def segments(sweep):
    """A sweep as a tuple of (points, start, stop) segments."""
    return (sweep,) if isinstance(sweep[0], (int, np.integer)) else tuple(sweep)


def _sweep_lines(sweep, noise, name, ports):
    """sp and wrdata lines for each segment of a sweep, into the files NAME_N.txt."""
    lines = []
    for n, (count, start, stop) in enumerate(segments(sweep)):
        lines += [f"sp lin {count} {start:g} {stop:g} {1 if noise else 0}",
                  f"wrdata {name}_{n}.txt {' '.join(_names(ports, noise))}"]
    return lines


def _top_parameter(subckt, name):
    """A parameter default of a subcircuit in the top level."""
    text = (spice.ROOT / "spice" / "numtune_lna.spice").read_text()
    found = re.search(rf"(?ms)^\.subckt {subckt}\b.*?\.ends", text)
    if not found:
        raise spice.SimulationError(f"spice/numtune_lna.spice has no subcircuit {subckt}")
    value = re.search(rf"\b{name}=([-+0-9.eE]+)", found.group(0))
    if not value:
        raise spice.SimulationError(f"{subckt} declares no {name}")
    return float(value.group(1))


# Where each of the macro's nets lies in the block decks. A coupling between two nets of one deck
# is placed there; any other coupling counts as shunt capacitance at both of its nets.
STAGE_NODES = {"G": "g", "SRC": "s", "DRN": "d", "VCAS": "vcas", "REP": "rep"}
PASSIVE_NODES = {"RFIN": "in_rfin", "RFOUT": "out_rfout", "VDDRF": "out_rf"}
PASSIVE_PAIRS = {("G", "RFIN"): ("in_g", "in_rfin"), ("DRN", "RFOUT"): ("out_d", "out_rfout"),
                 ("DRN", "VDDRF"): ("out_d", "out_rf"), ("RFOUT", "VDDRF"): ("out_rfout", "out_rf")}


def wiring_lines(netlist):
    """The macro's wiring from its extraction in netlist, as capacitor lines of the stage deck and
    of the passive deck, and the value at the drain feed's supply node."""
    shunt, coupling = wiring.wiring(netlist)
    stage, passive = [], []
    for (a, b), farad in sorted(coupling.items()):
        if a in STAGE_NODES and b in STAGE_NODES:
            stage.append(f"Cwiring_{a.lower()}_{b.lower()} {STAGE_NODES[a]} {STAGE_NODES[b]} {farad:.6g}")
        elif (a, b) in PASSIVE_PAIRS:
            passive.append(f"Cwiring_{a.lower()}_{b.lower()} {' '.join(PASSIVE_PAIRS[a, b])} {farad:.6g}")
        else:
            shunt[a] += farad
            shunt[b] += farad
    stage += [f"Cwiring_{net.lower()} {node} 0 {shunt[net]:.6g}" for net, node in STAGE_NODES.items()]
    passive += [f"Cwiring_{net.lower()} {node} 0 {shunt[net]:.6g}" for net, node in PASSIVE_NODES.items()]
    return "\n".join(stage), "\n".join(passive), f"{shunt['VDDRF']:.6g}"


def _values(netlist):
    """The coils of the top level, and the macro's wiring from the extraction in netlist."""
    stage, passive, feed = wiring_lines(netlist)
    return dict(ls_nh=_top_parameter("numtune_lna", "ls_nh"), ld_nh=_top_parameter("numtune_lna", "ld_nh"),
                stage_wiring=stage, passive_wiring=passive, feed_wiring=feed,
                gate_resistor=gate.resistor("Rgate", "g", "g_fingers"))


def _read(folder, name, sweep, ports, noise=True):
    """Y and Cy from the files of _sweep_lines, in rising frequency; a frequency that two
    segments share is kept once."""
    names = _names(ports, noise)
    found = [spice.read_wrdata(Path(folder) / f"{name}_{n}.txt", names) for n in range(len(segments(sweep)))]
    frequency = np.concatenate([one[0] for one in found])
    frequency, keep = np.unique(frequency, return_index=True)
    size = len(ports)
    y = np.zeros((len(frequency), size, size), complex)
    cy = np.zeros_like(y)
    for a, i in enumerate(ports):
        for b, j in enumerate(ports):
            y[:, a, b] = np.concatenate([one[1][f"y_{i}_{j}"] for one in found])[keep]
            if noise:
                cy[:, a, b] = np.concatenate([one[1][f"cy_{i}_{j}"] for one in found])[keep]
    return frequency, y, cy


def code_lines(pin, bits, code, vdd):
    """Code pins set by altering their sources, which needs no reset: a reset reloads the kit."""
    return [f"alter v{pin}{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(bits)]


def _header_vdd(header):
    found = re.findall(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header)
    if len(found) != 1:
        raise spice.SimulationError(f"the header sets vdd {len(found)} times, not once")
    return float(found[0])


def simulate(header, netlist, folder, tag="corner", sweep=SWEEP, noise=True, stage_codes=(RESET_CODES[0],),
             alterations=None):
    """Runs the block decks with the given header and cells over sweep; without noise the
    correlation matrices are zero. The stage two-port is simulated at stage_codes now and at any
    other bias code when the model first asks for it. alterations maps a deck ("stage",
    "passive" or "bank") to ngspice lines that change its elements before the analyses.
    Returns Blocks."""
    folder = Path(folder)
    alterations = alterations or {}
    unknown = set(alterations) - {"stage", "passive", "bank"}
    if unknown:
        raise ValueError(f"no deck named {', '.join(sorted(unknown))}")
    if not netlist:
        raise spice.SimulationError("the model needs a netlist that holds the macro's extraction")
    cells = f".include {netlist}"
    values = _values(netlist)
    vdd = _header_vdd(header)
    stage_deck = (PREAMBLE.format(block="bias and core", header=header, cells=cells)
                  + STAGE.format(**values))

    def stage_lines(code, name):
        return code_lines("b", 4, code, vdd) + _sweep_lines(sweep, noise, name, (1, 2))

    # Supply current per bias code from an operating point at each, then the stage two-port
    lines = list(alterations.get("stage", ()))
    for code in BIAS_CODES:
        lines += code_lines("b", 4, code, vdd) + ["op", f"let supply{code} = -i(vsupply) + i(vdrain_sense)",
                                                   f"print supply{code}"]
        if code == RESET_CODES[0]:
            lines += ["let gate_voltage = v(g)", "print gate_voltage"]
    for code in stage_codes:
        lines += stage_lines(code, f"{tag}_stage{code}")
    log = spice.run(stage_deck + CONTROL.format(lines="\n".join(lines)), folder, f"{tag}_stage")
    found = spice.read_values(log, [f"supply{code}" for code in BIAS_CODES] + ["gate_voltage"])
    supply = np.array([found[f"supply{code}"] for code in BIAS_CODES])
    gate_voltage = found["gate_voltage"]
    read = {code: _read(folder, f"{tag}_stage{code}", sweep, (1, 2), noise) for code in stage_codes}
    stage = {code: found[1:] for code, found in read.items()}
    frequency = read[stage_codes[0]][0]

    def more_stage(code):
        name = f"{tag}_stage_more{code}"
        lines = list(alterations.get("stage", ())) + stage_lines(code, name)
        spice.run(stage_deck + CONTROL.format(lines="\n".join(lines)), folder, name)
        return _read(folder, name, sweep, (1, 2), noise)[1:]

    # Passive blocks once, then the bank alone at each code
    all_ports = list(ONE_PORTS.values()) + [p for pair in TWO_PORTS.values() for p in pair]
    lines = list(alterations.get("passive", ())) + _sweep_lines(sweep, noise, f"{tag}_passive", all_ports)
    deck = (PREAMBLE.format(block="passive blocks", header=header, cells=cells)
            + PASSIVE.format(**values) + CONTROL.format(lines="\n".join(lines)))
    spice.run(deck, folder, f"{tag}_passive")
    lines = list(alterations.get("bank", ()))
    for code in CAP_CODES:
        lines += code_lines("c", 4, code, vdd) + _sweep_lines(sweep, noise, f"{tag}_bank{code}", (1,))
    deck = (PREAMBLE.format(block="bank", header=header, cells=cells)
            + BANK.format(vg=gate_voltage) + CONTROL.format(lines="\n".join(lines)))
    spice.run(deck, folder, f"{tag}_bank")

    passive_frequency, y, cy = _read(folder, f"{tag}_passive", sweep, all_ports, noise)
    if not np.allclose(passive_frequency, frequency):
        raise spice.SimulationError("the stage and passive decks ran on different frequencies")
    one_ports = {name: (y[:, n, n], cy[:, n, n]) for n, name in enumerate(ONE_PORTS)}
    two_ports = {}
    for name, pair in TWO_PORTS.items():
        index = [all_ports.index(p) for p in pair]
        two_ports[name] = (y[:, index][:, :, index], cy[:, index][:, :, index])
    bank = {}
    for code in CAP_CODES:
        _, y, cy = _read(folder, f"{tag}_bank{code}", sweep, (1,), noise)
        bank[code] = (y[:, 0, 0], cy[:, 0, 0])
    return Blocks(frequency, supply, gate_voltage, stage, bank, one_ports, two_ports, more_stage)


# Chain (ABCD) matrices and their noise correlation matrices C_A of the input-referred noise
# voltage and current (Hillbrand and Russer, "An efficient method for computer aided noise
# analysis of linear amplifier networks", section II).

def series(z, cv):
    n = len(z)
    a = np.tile(np.eye(2, dtype=complex), (n, 1, 1))
    a[:, 0, 1] = z
    ca = np.zeros((n, 2, 2), complex)
    ca[:, 0, 0] = cv
    return a, ca


def shunt(y, ci):
    n = len(y)
    a = np.tile(np.eye(2, dtype=complex), (n, 1, 1))
    a[:, 1, 0] = y
    ca = np.zeros((n, 2, 2), complex)
    ca[:, 1, 1] = ci
    return a, ca


def two_port(y, cy):
    """Chain matrix and C_A of a two-port given as Y and its short-circuit noise currents C_Y."""
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    a = np.stack([np.stack([-y22 / y21, -1 / y21], -1), np.stack([-(y11 * y22 - y12 * y21) / y21, -y11 / y21], -1)], -2)
    t = np.zeros_like(a)
    t[:, 0, 1] = a[:, 0, 1]
    t[:, 1, 0] = 1
    t[:, 1, 1] = a[:, 1, 1]
    return a, t @ cy @ np.conj(np.transpose(t, (0, 2, 1)))


def cascade(*stages):
    a, ca = stages[0]
    for a2, ca2 in stages[1:]:
        ca = ca + a @ ca2 @ np.conj(np.transpose(a, (0, 2, 1)))
        a = a @ a2
    return a, ca


def one_port_series(y, cy):
    """A one-port measured with its far end grounded, placed in series: Z = 1/y, noise voltage |Z|^2 cy."""
    z = 1 / y
    return series(z, np.real(cy) * abs(z) ** 2)


def noise_figure_db(ca, source=Z0):
    """Noise figure of a chain with noise matrix C_A from a source impedance at 290 K."""
    x = np.array([1, np.conj(source)])
    added = np.real(np.einsum("i,nij,j->n", np.conj(x), ca, x))
    return 10 * np.log10(1 + added / (4 * BOLTZMANN * T0 * np.real(source)))


class Model:
    """The cascade of the blocks: 50 ohm source, board shunt coil, board coil and VSS bonds in series,
    the integrator's pad, the macro's input (ESD diodes and DC block), bank at the gate (with an
    offset capacitance), stage with M1's gate resistance, output network, 50 ohm."""

    def __init__(self, blocks):
        self.blocks = blocks
        self.frequency = blocks.frequency
        self.omega = 2 * math.pi * blocks.frequency

    def chain(self, bias_code, cap_code, offset=0.0):
        blocks = self.blocks
        _check_code("bias", bias_code, BIAS_CODES)
        _check_code("cap", cap_code, CAP_CODES)
        return cascade(
            self.chain_to_gate(bias_code, cap_code, offset),
            two_port(*blocks.stage_at(bias_code)),
            two_port(*blocks.two_ports["output"]),
        )

    def chain_to_gate(self, bias_code, cap_code, offset=0.0):
        """The source side up to the gate node, bank included."""
        return cascade(shunt(*self.blocks.one_ports["shunt_coil"]), one_port_series(*self.blocks.one_ports["board_coil"]),
                       self._rfin_to_gate(cap_code, offset))

    def _rfin_to_gate(self, cap_code, offset):
        blocks = self.blocks
        bank_y, bank_cy = blocks.bank[cap_code]
        return cascade(
            one_port_series(*blocks.one_ports["bonds"]),
            shunt(*blocks.one_ports["pad"]),
            two_port(*blocks.two_ports["input"]),
            shunt(bank_y + 1j * self.omega * offset, np.real(bank_cy)),
        )

    def chain_to_drain(self, bias_code, cap_code, offset=0.0):
        """From RFIN to the drain, with the drain feed and Rq across the drain: the two-port of make match."""
        _check_code("bias", bias_code, BIAS_CODES)
        _check_code("cap", cap_code, CAP_CODES)
        return cascade(
            self._rfin_to_gate(cap_code, offset),
            two_port(*self.blocks.stage_at(bias_code)),
            shunt(*self.blocks.one_ports["drain_feed"]),
        )

    def drain_sparameters(self, bias_code, cap_code, offset=0.0):
        a, _ = self.chain_to_drain(bias_code, cap_code, offset)
        return skrf.Network(frequency=skrf.Frequency.from_f(self.frequency, unit="hz"), a=a, z0=Z0).s

    def maximum_available_gain(self, bias_code, cap_code, offset=0.0):
        """MAG of chain_to_drain as a power ratio, per frequency; an error where K is 1 or less."""
        return twoport.maximum_available_gain(self.drain_sparameters(bias_code, cap_code, offset))

    def stage_input_impedance(self, bias_code, load=Z0):
        """Impedance into the gate with the output network and its 50 ohm load behind the stage."""
        a, _ = cascade(two_port(*self.blocks.stage_at(bias_code)), two_port(*self.blocks.two_ports["output"]))
        return (a[:, 0, 0] * load + a[:, 0, 1]) / (a[:, 1, 0] * load + a[:, 1, 1])

    def network(self, bias_code, cap_code, offset=0.0):
        a, _ = self.chain(bias_code, cap_code, offset)
        return skrf.Network(frequency=skrf.Frequency.from_f(self.frequency, unit="hz"), a=a, z0=Z0,
                            name=f"model bias {bias_code} cap {cap_code}")

    def sparameters(self, bias_code, cap_code, offset=0.0):
        return self.network(bias_code, cap_code, offset).s

    def noise_figure_db(self, bias_code, cap_code, offset=0.0):
        return noise_figure_db(self.chain(bias_code, cap_code, offset)[1])

    def at(self, frequency, values):
        """Values over the model's frequencies, interpolated (real and imaginary parts) at frequency."""
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise ValueError(f"the model covers {self.frequency[0] / 1e9:g} to {self.frequency[-1] / 1e9:g} GHz only")
        return np.interp(frequency, self.frequency, np.real(values)) + 1j * np.interp(frequency, self.frequency, np.imag(values))

    # What the trim procedure asks of the typical model
    def supply_current(self, bias_code):
        _check_code("bias", bias_code, BIAS_CODES)
        return float(self.blocks.supply[bias_code])

    def s11(self, frequency, bias_code, cap_code, offset=0.0):
        return self.at(frequency, self.sparameters(bias_code, cap_code, offset)[:, 0, 0])

    def s21(self, frequency, bias_code, cap_code, offset=0.0):
        return self.at(frequency, self.sparameters(bias_code, cap_code, offset)[:, 1, 0])

    def bank_capacitance(self, cap_code, frequency=FREQUENCY):
        _check_code("cap", cap_code, CAP_CODES)
        return float(np.imag(self.at(frequency, self.blocks.bank[cap_code][0])) / (2 * math.pi * frequency))

    def bank_q(self, cap_code, frequency=FREQUENCY):
        y = complex(self.at(frequency, self.blocks.bank[cap_code][0]))
        return y.imag / y.real


def _check_code(kind, code, codes):
    if not isinstance(code, (int, np.integer)) or code not in codes:
        raise ValueError(f"{kind} code {code!r} is not one of {codes[0]}..{codes[-1]}")


def typical(folder, netlist=None, sweep=TRIM_SWEEP, noise=False):
    """The typical model that the trim procedure uses: tt, 27 C, 1.8 V, without mismatch, on the
    cells of netlist (or the drawn cells' extracted netlists), by default at the tester's three
    frequencies and the 2.44 GHz band's centre and channels, and without noise."""
    if netlist is None:
        netlist_text = spice.cell_includes(spice.leaf_netlists())
        path = Path(folder) / "typical_cells.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist_text + "\n")
        netlist = path.resolve()
    return Model(simulate(spice.header("tt", 27.0, 1.8), netlist, folder, tag="typical", sweep=sweep, noise=noise))
