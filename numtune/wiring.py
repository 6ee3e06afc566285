"""The macro's own wiring: capacitance on its nets in its extraction, less what the leaf cells carry."""

import os
import re
import sys
from pathlib import Path

from numtune import spice

MACRO = spice.MACRO
SCHEMATIC = spice.ROOT / "spice" / "numtune_macro.spice"

# The nets between the blocks, as the macro's schematic names them
NETS = ("RFIN", "G", "SRC", "DRN", "VCAS", "REP", "RFOUT", "VDDRF")
OTHER = "*"

# A parent's wire over a cell's can turn some of the cell's own capacitance into coupling to the
# parent's net, so a small shortfall on one pair is no error
LEEWAY = 2e-15

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 1.2e-15, 3.4f or 5p, in SI units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?\w*", text.lower())
    if not found:
        raise spice.SimulationError(f"'{text}' is not a number")
    number = float(found.group(1))
    unit = found.group(2)
    return number * (1e6 if unit == "meg" else SCALE.get(unit, 1.0))


def read_netlist(path, seen=None):
    """The text of a netlist with its .include lines replaced by the files that they name."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise spice.SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise spice.SimulationError(f"no netlist at {path}")
    seen = seen | {path.resolve()}
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if found:
            name = Path(spice.with_root(found.group(1)))
            lines.append(read_netlist(name if name.is_absolute() else path.parent / name, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for block in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", joined):
        ports = [word for word in block.group(2).split() if "=" not in word]
        found[block.group(1).lower()] = (ports, block.group(3).splitlines())
    return found


def pair_capacitance(lines, rename=None):
    """{(net, net): farad} of every capacitor, the pair in sorted order and names in upper case.
    rename maps a name to another, so that several nets can be counted as one."""
    rename = rename or (lambda net: net)
    total = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise spice.SimulationError(f"a capacitor line with no value: {line.strip()}")
        pair = tuple(sorted((rename(fields[1].upper()), rename(fields[2].upper()))))
        total[pair] = total.get(pair, 0.0) + value(fields[3])
    return total


def children(schematic_text):
    """[(cell, [macro net of each of the cell's ports, in their order])] for each leaf cell that the
    macro's schematic places."""
    blocks = subcircuits(schematic_text)
    if MACRO not in blocks:
        raise spice.SimulationError(f"{SCHEMATIC} has no subcircuit {MACRO}")
    placed = []
    for line in blocks[MACRO][1]:
        fields = [word for word in line.split() if "=" not in word]
        if fields and fields[0][0].lower() == "x" and fields[-1].lower() in spice.CELLS:
            placed.append((fields[-1].lower(), fields[1:-1]))
    return placed


def wiring(netlist):
    """(shunt, coupling) of the macro's own wiring, from its extraction in netlist (a path, or a
    list of them) less what each leaf cell's own extraction there carries: shunt is {net: farad}
    from each net of NETS to every other net (the supplies, the substrate and the cells' inner
    nets), coupling is {(net, net): farad} between two nets of NETS."""
    paths = netlist if isinstance(netlist, (list, tuple)) else [netlist]
    blocks = subcircuits("\n".join(read_netlist(path) for path in paths))
    if MACRO not in blocks:
        raise spice.SimulationError(f"{netlist} holds no {MACRO}: the model takes the macro's wiring from its extraction")

    def other(net):
        return net if net in NETS else OTHER

    total = pair_capacitance(blocks[MACRO][1], other)
    if not total:
        raise spice.SimulationError(f"{MACRO} in {netlist} carries no capacitance: the model needs the macro's "
                                    "extraction, not its schematic")
    for cell, nets in children(SCHEMATIC.read_text()):
        if cell not in blocks:
            raise spice.SimulationError(f"{netlist} holds no {cell}, whose own wiring the macro's includes")
        ports, lines = blocks[cell]
        if len(ports) != len(nets):
            raise spice.SimulationError(f"{cell} has {len(ports)} ports in {netlist} and {len(nets)} in {SCHEMATIC}")
        outside = dict(zip((port.upper() for port in ports), (other(net.upper()) for net in nets)))
        for pair, farad in pair_capacitance(lines, lambda net: outside.get(net, OTHER)).items():
            total[pair] = total.get(pair, 0.0) - farad

    missing = [net for net in NETS if not any(net in pair for pair in total)]
    if missing:
        raise spice.SimulationError(f"{MACRO} in {netlist} has no net {', '.join(missing)}")
    low = [f"{a}-{b}" for (a, b), farad in total.items() if a != b and farad < -LEEWAY]
    if low:
        raise spice.SimulationError(f"less capacitance between {', '.join(low)} in {MACRO} than in its cells")
    shunt = {net: max(total.get(tuple(sorted((net, OTHER))), 0.0), 0.0) for net in NETS}
    coupling = {(a, b): max(farad, 0.0) for (a, b), farad in total.items() if a != b and OTHER not in (a, b)}
    return shunt, coupling


def main(netlist):
    shunt, coupling = wiring(netlist)
    for net in NETS:
        print(f"wiring_{net.lower()}_ff = {shunt[net] * 1e15:.3f}")
    for (a, b), farad in sorted(coupling.items()):
        print(f"coupling_{a.lower()}_{b.lower()}_ff = {farad * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    # Under sign-off the netlist is the bench's own
    arguments = sys.argv[1:] or ([os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else [])
    if len(arguments) != 1:
        sys.exit("usage: python3 -m numtune.wiring NETLIST (or with SIGNOFF_NETLIST set)")
    try:
        sys.exit(main(arguments[0]))
    except spice.SimulationError as error:
        sys.exit(f"wiring: {error}")
