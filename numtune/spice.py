"""Running ngspice on decks that this package writes, and reading what they write back."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open", re.I | re.M)


S_NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
CELLS = ("lna_core", "lna_bias", "lna_capbank")
MACRO = "numtune_macro"
LIMITS = ROOT / "signoff" / "numtune.limits.toml"


class SimulationError(RuntimeError):
    pass


def leaf_netlists():
    """{cell: netlist path} of the leaf cells and the macro: the extracted netlist of a drawn cell
    (one with its own sign-off configuration), else the schematic's. A missing netlist is an error."""
    found = {}
    for name in CELLS + (MACRO,):
        drawn = (ROOT / "signoff" / f"{name}.toml").is_file()
        if drawn:
            path = ROOT / "build" / "extracted" / f"{name}.spice"
        else:
            path = ROOT / ("spice" if name == MACRO else "build/xschem") / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"no netlist of {name} at {path}; run make {'extracted' if drawn else 'netlists'} first")
        found[name] = path
    return found


def cell_includes(netlists):
    return "\n".join(f".include {path}" for path in netlists.values())


def describe(netlists):
    return ", ".join(f"{name} {'extracted' if path.parent.name == 'extracted' else 'schematic'}" for name, path in netlists.items())


def header(process="tt", temp=27.0, vdd=1.8, rescap="typical"):
    """Models, temperature and supply for a deck run outside sign-off, loaded from the kit's
    continuous model files in the same order as sign-off loads them, with the resistors and
    capacitors both at rescap ("typical", "high" or "low") and without mismatch."""
    levels = {"typical": "nom", "high": "high", "low": "low"}
    if rescap not in levels:
        raise SimulationError(f"no R and C corner '{rescap}'; the kit has {', '.join(levels)}")
    level, corner = levels[rescap], f"res_{rescap}__cap_{rescap}"
    models = KIT / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{corner}.spice",
              f"rescap/{corner}__lin.spice"]
    for name in files:
        if not (models / name).is_file():
            raise SimulationError(f"the kit has no {models / name}")
        lines.append(f".include {models / name}")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def with_root(text):
    return text.replace("$ROOT", str(ROOT))


def corner_header(text, temp=None, vdd=None):
    """A copy of a sign-off header with its temperature and supply lines changed; both must be there."""
    lines = text.splitlines()
    for prefix, value in ((".temp ", temp), (".param vdd=", vdd)):
        if value is None:
            continue
        places = [n for n, line in enumerate(lines) if line.startswith(prefix)]
        if len(places) != 1:
            raise SimulationError(f"the header has {len(places)} lines that start with '{prefix}', not one")
        lines[places[0]] = f"{prefix}{value}"
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Write a deck into folder and run ngspice on it with one thread. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(with_root(deck_text))
    environment = dict(os.environ, ROOT=str(ROOT))
    if "SPICE_USERINIT_DIR" not in environment:
        # Outside sign-off nothing sets the kit's binning mode, and without it ngspice picks
        # wrong model bins for multi-finger devices.
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason.strip()}; see {folder / (name + '.log')}")
    return log


def read_wrdata(path, names, complex_values=True):
    """Vectors written by ngspice's wrdata: an (x, re, im) triple per complex vector, (x, value) per real one.

    Returns (x, {name: array}). A missing file, a short row or a text field is an error.
    """
    width = 3 if complex_values else 2
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != width * len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields where {width * len(names)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise SimulationError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    x = data[:, 0]
    if not complex_values:
        return x, {name: data[:, 2 * n + 1] for n, name in enumerate(names)}
    return x, {name: data[:, 3 * n + 1] + 1j * data[:, 3 * n + 2] for n, name in enumerate(names)}


def read_values(log, names):
    """The last 'name = number' line of each name in an ngspice log, where print may put a plot's
    name in front (const.name); a missing one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if not matches:
            raise SimulationError(f"the log holds no value of {name}")
        found[name] = float(matches[-1])
    return found


def read_sparameters(folder, name):
    """(n, 2, 2) S matrices from a wrdata file of the vectors in S_NAMES."""
    return sparameters(read_wrdata(Path(folder) / name, S_NAMES)[1])


def sparameters(vectors):
    """(n, 2, 2) S matrices from the vectors s_1_1, s_1_2, s_2_1 and s_2_2."""
    return np.stack([np.stack([vectors["s_1_1"], vectors["s_1_2"]], -1),
                     np.stack([vectors["s_2_1"], vectors["s_2_2"]], -1)], -2)


def corners():
    """The sign-off corners of the locked limits, in their order, each with its R and C level as rescap."""
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise SimulationError(f"{LIMITS} names no corner")
    for corner in found:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        if res != cap:
            raise SimulationError(f"corner {corner['name']} has R {res} and C {cap}, which the header cannot load")
        corner["rescap"] = res
    return found
