"""The macro's own wiring: capacitance on its nets in its extraction, less what the leaf cells carry."""

import re
import sys
from pathlib import Path

from numtune import spice

MACRO = spice.MACRO
SCHEMATIC = spice.ROOT / "spice" / "numtune_macro.spice"

# The nets between the blocks, as the macro's schematic names them
NETS = ("RFIN", "G", "SRC", "DRN", "VCAS", "REP", "RFOUT", "VDDRF")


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


def net_capacitance(lines):
    """{net: farad}: every capacitor's value added to both of its nets, names in upper case."""
    total = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise spice.SimulationError(f"a capacitor line with no value: {line.strip()}")
        farad = value(fields[3])
        for net in {fields[1].upper(), fields[2].upper()}:
            total[net] = total.get(net, 0.0) + farad
    return total


def children(schematic_text):
    """[(cell, {cell port: macro net})] for each leaf cell that the macro's schematic places."""
    blocks = subcircuits(schematic_text)
    if MACRO not in blocks:
        raise spice.SimulationError(f"{SCHEMATIC} has no subcircuit {MACRO}")
    placed = []
    for line in blocks[MACRO][1]:
        fields = [word for word in line.split() if "=" not in word]
        if fields and fields[0][0].lower() == "x" and fields[-1].lower() in spice.CELLS:
            placed.append((fields[-1].lower(), fields[1:-1]))
    return placed


def routes(netlist):
    """{net: farad} on each net of NETS: its capacitance in the macro's extraction in netlist (a
    path, or a list of them) less the capacitance that each leaf cell's own extraction there
    carries on its port on that net."""
    paths = netlist if isinstance(netlist, (list, tuple)) else [netlist]
    blocks = subcircuits("\n".join(read_netlist(path) for path in paths))
    if MACRO not in blocks:
        raise spice.SimulationError(f"{netlist} holds no {MACRO}: the model takes the macro's wiring from its extraction")
    total = net_capacitance(blocks[MACRO][1])
    if not total:
        raise spice.SimulationError(f"{MACRO} in {netlist} carries no capacitance: the model needs the macro's "
                                    "extraction, not its schematic")
    for cell, nets in children(SCHEMATIC.read_text()):
        if cell not in blocks:
            raise spice.SimulationError(f"{netlist} holds no {cell}, whose own wiring the macro's includes")
        ports, lines = blocks[cell]
        if len(ports) != len(nets):
            raise spice.SimulationError(f"{cell} has {len(ports)} ports in {netlist} and {len(nets)} in {SCHEMATIC}")
        own = net_capacitance(lines)
        for port, net in zip(ports, nets):
            if net.upper() in NETS:
                total[net.upper()] = total.get(net.upper(), 0.0) - own.get(port.upper(), 0.0)
    missing = [net for net in NETS if net not in total]
    if missing:
        raise spice.SimulationError(f"{MACRO} in {netlist} has no net {', '.join(missing)}")
    low = [net for net in NETS if total[net] < -0.5e-15]
    if low:
        raise spice.SimulationError(f"less capacitance on {', '.join(low)} in {MACRO} than in its cells")
    return {net: max(total[net], 0.0) for net in NETS}


def main(netlist):
    found = routes(netlist)
    for net in NETS:
        print(f"wiring_{net.lower()}_ff = {found[net] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m numtune.wiring NETLIST")
    try:
        sys.exit(main(sys.argv[1]))
    except spice.SimulationError as error:
        sys.exit(f"wiring: {error}")
