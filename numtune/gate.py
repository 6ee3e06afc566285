"""M1's gate resistance, which neither the kit's models nor the capacitance-only extraction carry."""

import re
from pathlib import Path

from numtune import spice, wiring

# M1 as lna_core draws it: 50 fingers of 4 um at L 0.15 um. At that length the kit's generator
# contacts each finger at one end only (alternating ends), and a finger fed from one end counts a
# third of its end-to-end poly resistance, so Rg = Rsh W / (3 L nf). The sheet resistance and its
# temperature coefficients are those of the kit's res_generic_po, so the value follows the corner.
FINGERS = 50
FINGER_WIDTH = 4.0
LENGTH = 0.15
RESISTANCE = (f"{{sw_rp1*{FINGER_WIDTH:g}/(3*{LENGTH:g}*{FINGERS})}} "
              "tc1={tc1rsgpu} tc2={tc2rsgpu}")
# At the typical sheet of 48.2 ohm/sq and 27 C
NOMINAL_OHM = 48.2 * FINGER_WIDTH / (3 * LENGTH * FINGERS)

MODEL = "sky130_fd_pr__nfet_01v8"
GATE = "G"
SOURCE = "SRC"
FINGER_NODE = "g_fingers"


class FingerError(spice.SimulationError):
    pass


def resistor(name, gate, fingers):
    """The gate resistance as a SPICE line from the gate net to the node of the fingers."""
    return f"{name} {gate} {fingers} {RESISTANCE}"


def _parameters(fields):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in fields if "=" in word)}


def _is_finger(fields):
    words = [word for word in fields if "=" not in word]
    if len(words) < 6 or words[-1].lower() != MODEL:
        return False
    drain, gate, source = (word.upper() for word in words[1:4])
    size = _parameters(fields)
    try:
        width, length = wiring.value(size.get("w", "0")), wiring.value(size.get("l", "0"))
    except spice.SimulationError:
        return False
    return (gate == GATE and SOURCE in (drain, source)
            and abs(width - FINGER_WIDTH) < 1e-6 and abs(length - LENGTH) < 1e-6)


def rewrite(text):
    """The netlist text with M1's fingers in the macro's subcircuit fed through the gate resistance.
    Raises FingerError unless exactly FINGERS of them are found there."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{spice.MACRO}\b", line)]
    if len(starts) != 1:
        raise FingerError(f"the netlist holds {len(starts)} subcircuits {spice.MACRO}, not one")
    start = starts[0]
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[n])), None)
    if end is None:
        raise FingerError(f"{spice.MACRO} has no .ends")
    body = lines[start + 1:end]
    if any(FINGER_NODE in line.lower().split() for line in body):
        raise FingerError(f"{spice.MACRO} already has a net {FINGER_NODE}")

    gates = set()
    for n, line in enumerate(body):
        fields = line.split()
        if fields and fields[0][0].lower() in "xm" and _is_finger(fields):
            gates.add(fields[2])
            fields[2] = FINGER_NODE
            body[n] = " ".join(fields)
    found = sum(FINGER_NODE in line.split() for line in body)
    if found != FINGERS:
        raise FingerError(f"{spice.MACRO} has {found} nfet fingers of w={FINGER_WIDTH:g} l={LENGTH:g} from gate "
                          f"{GATE} to {SOURCE}, where M1 has {FINGERS}; the gate resistance was not placed")
    body.insert(0, resistor("Rgate_m1", gates.pop(), FINGER_NODE))
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def counted(netlist, folder):
    """A copy of netlist (with its includes read in) in folder, in which M1's fingers take their gate
    through the gate resistance. Returns its path.

    Only the command benches that simulate the whole amplifier use it. The deck benches (captrim,
    func, powerup, bandchange) keep sign-off's netlist as it is, and no LVS sees the copy."""
    path = Path(folder) / "cells_gate.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rewrite(wiring.read_netlist(netlist)))
    return path.resolve()
