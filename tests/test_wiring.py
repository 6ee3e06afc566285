"""The macro's own wiring, read from a flat extraction less what its cells carry."""

import pytest

from numtune import model, spice, wiring

CORE = """.subckt lna_core G S D VCAS REP VSS
X0 D VCAS casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw0 G VSS 10f
Cw1 G S 2e-15
Cw2 D VSS 3f
Cw3 S VSS 1f
.ends
"""
BIAS = """.subckt lna_bias IREF B0 B1 B2 B3 REP VCAS VDD VSS
Cw0 REP VSS 4f
Cw1 VCAS VSS 0.5f
.ends
"""
BANK = """.subckt lna_capbank TOP C0 C1 C2 C3 VDD VSS
Cw0 TOP VSS 6f
.ends
"""


def flat(**extra):
    """A flat macro whose nets carry each cell's capacitance plus the given extra, in fF."""
    own = {"G": 12 + 6, "SRC": 3, "DRN": 3, "REP": 4, "VCAS": 0.5, "RFIN": 0, "RFOUT": 0, "VDDRF": 0}
    lines = [".subckt numtune_macro RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3",
             "X0 DRN VCAS xcore_casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
             "Cw0 G SRC 2f"]
    for number, (net, femto) in enumerate(own.items(), 1):
        total = femto + extra.get(net, 0) - (2 if net in ("G", "SRC") else 0)
        lines.append(f"Cw{number} {net} VSS {total:g}f")
    return "\n".join(lines + [".ends", ""])


def write(path, *parts):
    path.write_text("\n".join(parts))
    return path


def test_the_wiring_is_the_macro_less_its_cells(tmp_path):
    netlist = write(tmp_path / "cells.spice", CORE, BIAS, BANK, flat(G=5.5, SRC=2, REP=1.25, RFIN=20, RFOUT=7))
    found = wiring.wiring(netlist)[0]
    assert found["G"] == pytest.approx(5.5e-15)
    assert found["SRC"] == pytest.approx(2e-15)
    assert found["DRN"] == pytest.approx(0, abs=1e-21)
    assert found["REP"] == pytest.approx(1.25e-15)
    assert found["RFIN"] == pytest.approx(20e-15)
    assert found["RFOUT"] == pytest.approx(7e-15)


def test_included_files_are_read(tmp_path):
    write(tmp_path / "core.spice", CORE)
    write(tmp_path / "macro.spice", BIAS, BANK, flat(G=3))
    netlist = write(tmp_path / "cells.spice", f".include {tmp_path / 'core.spice'}", ".include macro.spice")
    assert wiring.wiring(netlist)[0]["G"] == pytest.approx(3e-15)


def test_a_list_of_netlists_is_read_as_one(tmp_path):
    paths = [write(tmp_path / "core.spice", CORE), write(tmp_path / "rest.spice", BIAS, BANK, flat(DRN=4))]
    assert wiring.wiring(paths)[0]["DRN"] == pytest.approx(4e-15)


def test_values_with_units_and_exponents():
    assert wiring.value("3.5f") == pytest.approx(3.5e-15)
    assert wiring.value("1.2e-15") == pytest.approx(1.2e-15)
    assert wiring.value("2p") == pytest.approx(2e-12)
    assert wiring.value("1meg") == pytest.approx(1e6)
    with pytest.raises(spice.SimulationError):
        wiring.value("fF")


def test_the_schematic_of_the_macro_is_refused(tmp_path):
    schematic = (spice.ROOT / "spice" / "numtune_macro.spice").read_text()
    netlist = write(tmp_path / "cells.spice", CORE, BIAS, BANK, schematic)
    with pytest.raises(spice.SimulationError, match="carries no capacitance"):
        wiring.wiring(netlist)


def test_a_netlist_without_the_macro_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError, match="holds no numtune_macro"):
        wiring.wiring(write(tmp_path / "cells.spice", CORE, BIAS, BANK))


def test_a_missing_cell_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError, match="holds no lna_capbank"):
        wiring.wiring(write(tmp_path / "cells.spice", CORE, BIAS, flat()))


def test_a_missing_net_is_refused(tmp_path):
    text = flat().replace("Cw8 VDDRF VSS 0f\n", "")
    with pytest.raises(spice.SimulationError, match="no net VDDRF"):
        wiring.wiring(write(tmp_path / "cells.spice", CORE, BIAS, BANK, text))


def test_the_model_refuses_to_run_without_the_extraction(tmp_path):
    schematic = (spice.ROOT / "spice" / "numtune_macro.spice").read_text()
    netlist = write(tmp_path / "cells.spice", CORE, BIAS, BANK, schematic)
    with pytest.raises(spice.SimulationError, match="carries no capacitance"):
        model.simulate(".param vdd=1.8\n", netlist, tmp_path / "run")
    with pytest.raises(spice.SimulationError, match="holds the macro's extraction"):
        model.simulate(".param vdd=1.8\n", None, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_coupling_between_the_macros_nets_is_kept_apart(tmp_path):
    text = flat(G=1).replace("Cw0 G SRC 2f", "Cw0 G SRC 2f\nCw90 RFIN G 130f\nCw91 DRN VCAS 9f")
    shunt, coupling = wiring.wiring(write(tmp_path / "cells.spice", CORE, BIAS, BANK, text))
    assert shunt["G"] == pytest.approx(1e-15)
    assert shunt["RFIN"] == pytest.approx(0, abs=1e-21)
    assert coupling[("G", "RFIN")] == pytest.approx(130e-15)
    assert coupling[("DRN", "VCAS")] == pytest.approx(9e-15)
    assert coupling.get(("G", "SRC"), 0) == pytest.approx(0, abs=1e-21)


def test_the_model_places_each_coupling_in_its_deck(tmp_path):
    text = flat().replace("Cw0 G SRC 2f", "Cw0 G SRC 2f\nCw90 RFIN G 130f\nCw91 DRN VCAS 9f\nCw92 RFIN REP 3f")
    stage, passive, _ = model.wiring_lines(write(tmp_path / "cells.spice", CORE, BIAS, BANK, text))
    assert "Cwiring_drn_vcas d vcas 9e-15" in stage.splitlines()
    assert "Cwiring_g_rfin in_g in_rfin 1.3e-13" in passive.splitlines()
    assert "Cwiring_rep rep 0 3e-15" in stage.splitlines()
    assert "Cwiring_rfin in_rfin 0 3e-15" in passive.splitlines()


def test_a_garbled_capacitor_line_is_refused(tmp_path):
    text = flat().replace("Cw0 G SRC 2f", "Cw0 G SRC")
    with pytest.raises(spice.SimulationError, match="capacitor line with no value"):
        wiring.wiring(write(tmp_path / "cells.spice", CORE, BIAS, BANK, text))
    with pytest.raises(spice.SimulationError, match="no netlist"):
        wiring.wiring(tmp_path / "missing.spice")
