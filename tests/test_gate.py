"""M1's gate resistance placed in a copy of the macro's flat extraction."""

import pytest

from numtune import gate

CORE = """.subckt lna_core G S D VCAS REP VSS
X0 S G casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends lna_core
"""


def macro(fingers=gate.FINGERS, extra=()):
    """A flat macro with M1's fingers (drain and source alternating, as Magic writes them), M2's
    fingers, the replica and a capacitor on the gate."""
    lines = [".subckt numtune_macro RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3"]
    for number in range(fingers):
        ends = ("xcore_casc", "SRC") if number % 2 else ("SRC", "xcore_casc")
        lines.append(f"X{number} {ends[0]} g {ends[1]} VSS sky130_fd_pr__nfet_01v8 ad=0.66 w=4 l=0.15")
    lines += ["X900 DRN vcas xcore_casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
              "X901 xcore_xr rep xcore_rsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15",
              "C0 g VSS 7f", *extra, ".ends numtune_macro"]
    return "\n".join(lines) + "\n"


def test_fingers_take_the_gate_through_the_resistance():
    text = gate.rewrite(CORE + macro())
    lines = text.splitlines()
    inside = lines[lines.index(".subckt numtune_macro RFIN RFOUT SRC DRN VDDRF VDD VSS IREF B0 B1 B2 B3 C0 C1 C2 C3") + 1:]
    assert inside[0] == gate.resistor("Rgate_m1", "g", gate.FINGER_NODE)
    fingers = [line for line in inside[1:] if line.split()[2:3] == [gate.FINGER_NODE]]
    assert len(fingers) == gate.FINGERS
    assert all("SRC" in line.split()[1:4] for line in fingers)

    # M2, the replica, the gate's capacitor and the core's own extraction stay as they were
    assert "X900 DRN vcas xcore_casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines
    assert "X901 xcore_xr rep xcore_rsrc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines
    assert "C0 g VSS 7f" in lines
    assert "X0 S G casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15" in lines


def test_resistance_follows_the_kit_sheet():
    assert gate.NOMINAL_OHM == pytest.approx(8.57, abs=0.01)
    line = gate.resistor("Rgate", "g", "g_fingers")
    assert "sw_rp1" in line and "tc1rsgpu" in line and "tc2rsgpu" in line


@pytest.mark.parametrize("text, words", [
    (CORE + macro(fingers=gate.FINGERS - 1), "49 nfet fingers"),
    (CORE + macro(extra=["X950 SRC g xcore_casc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15"]), "51 nfet fingers"),
    (CORE, "0 subcircuits numtune_macro"),
    (CORE + macro().replace("w=4", "w=200"), "0 nfet fingers"),
])
def test_anything_but_m1s_fingers_is_refused(text, words):
    with pytest.raises(gate.FingerError, match=words):
        gate.rewrite(text)


def test_a_rewritten_netlist_is_refused():
    with pytest.raises(gate.FingerError, match="already has a net"):
        gate.rewrite(gate.rewrite(CORE + macro()))


def test_copy_lands_in_the_run_folder(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CORE + macro())
    copy = gate.counted(source, tmp_path / "run")
    assert copy.parent == (tmp_path / "run").resolve()
    assert gate.FINGER_NODE in copy.read_text()
    assert gate.FINGER_NODE not in source.read_text()
