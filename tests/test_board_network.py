import math

import pytest

from numtune import lnetwork

# At omega = 1e9 rad/s a reactance of 1 ohm is 1 nH, or 1 nF as a capacitor's -1 ohm
FREQUENCY = 1e9 / (2 * math.pi)


def test_both_source_side_networks_by_hand():
    # 25 + j50 from 50 ohm: Q = sqrt(50/25 - 1) = 1, so a shunt of +-j50 across the source leaves
    # 25 +- j25, and the series coil adds j25 or j75
    found = sorted(lnetwork.synthesise(25 + 50j), key=lambda one: one.series)
    assert [one.shunt_side for one in found] == ["termination", "termination"]
    assert found[0].series == pytest.approx(25)
    assert found[0].shunt == pytest.approx(50)
    assert found[1].series == pytest.approx(75)
    assert found[1].shunt == pytest.approx(-50)
    for one in found:
        assert one.presented() == pytest.approx(25 + 50j)


def test_conjugate_source_picks_the_shunt_element_asked_for():
    shunt, series = lnetwork.conjugate_source(25 + 50j, FREQUENCY, "L")
    assert shunt == pytest.approx(50e-9)
    assert series == pytest.approx(25e-9)
    shunt, series = lnetwork.conjugate_source(25 + 50j, FREQUENCY, "C")
    assert shunt == pytest.approx(1 / 50 * 1e-9)
    assert series == pytest.approx(75e-9)
    assert lnetwork.source_impedance(50e-9, 25e-9, FREQUENCY) == pytest.approx(25 + 50j)


def test_a_matched_die_reflects_nothing():
    die = complex(25, -50)
    assert abs(lnetwork.source_reflection(50e-9, 25e-9, die, FREQUENCY)) == pytest.approx(0, abs=1e-12)


def test_board_coil_resistance_follows_its_q_at_2g6():
    coil = lnetwork.board_coil(10e-9, 1e9, 30)
    assert coil.real == pytest.approx(2 * math.pi * 2.6e9 * 10e-9 / 30)
    assert coil.imag == pytest.approx(2 * math.pi * 1e9 * 10e-9)


def test_two_frequency_fit_finds_the_parts_of_a_die_matched_at_both():
    # dies made as the conjugate of what 4 nH and 8 nH show at two frequencies
    frequencies = (2.44e9, 2.6e9)
    dies = [lnetwork.source_impedance(4e-9, 8e-9, f).conjugate() for f in frequencies]
    shunt, series, worst = lnetwork.fit_source(dies, frequencies, start=(5e-9, 9e-9))
    assert shunt == pytest.approx(4e-9, rel=1e-4)
    assert series == pytest.approx(8e-9, rel=1e-4)
    assert worst < 1e-4


def test_a_shunt_element_of_another_kind_is_refused():
    with pytest.raises(ValueError):
        lnetwork.source_impedance(1e-9, 1e-9, FREQUENCY, shunt_kind="R")
