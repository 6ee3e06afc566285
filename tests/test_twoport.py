import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from numtune import lnetwork, twoport

CASE = json.loads((Path(__file__).parent / "cases" / "matching_paper_table1.json").read_text())
S = twoport.from_polar(CASE["s_magnitude"], CASE["s_degrees"])


def test_stability_factors():
    factors = twoport.stability(S)
    assert factors["k"] == pytest.approx(CASE["k"], abs=1e-4)
    assert abs(factors["delta"]) == pytest.approx(CASE["delta"], abs=1e-4)
    assert factors["b1"] == pytest.approx(CASE["b1"], abs=1e-4)
    assert factors["b2"] == pytest.approx(CASE["b2"], abs=1e-4)
    assert abs(factors["c1"]) == pytest.approx(CASE["c1"], abs=1e-4)
    assert abs(factors["c2"]) == pytest.approx(CASE["c2"], abs=1e-4)


def test_simultaneous_match():
    gamma_g, gamma_l = twoport.simultaneous_match(S)
    assert gamma_g == pytest.approx(complex(*CASE["gamma_g"]), abs=1e-4)
    assert gamma_l == pytest.approx(complex(*CASE["gamma_l"]), abs=1e-4)
    assert twoport.impedance(gamma_g) == pytest.approx(complex(*CASE["z_g"]), abs=0.01)
    assert twoport.impedance(gamma_l) == pytest.approx(complex(*CASE["z_l"]), abs=0.01)
    assert twoport.db(twoport.maximum_available_gain(S)) == pytest.approx(CASE["mag_db"], abs=0.005)


def test_l_networks_of_the_paper():
    gamma_g, gamma_l = twoport.simultaneous_match(S)
    z_g, z_l = twoport.impedance(gamma_g), twoport.impedance(gamma_l)
    assert lnetwork.quality(50, z_g.real) == pytest.approx(CASE["q_g"], abs=1e-5)
    assert lnetwork.quality(50, z_l.real) == pytest.approx(CASE["q_l"], abs=1e-5)
    source, load = lnetwork.synthesise(z_g), lnetwork.synthesise(z_l)
    assert [one.series for one in source] == pytest.approx(CASE["x_gs"], abs=0.01)
    assert [one.shunt for one in source] == pytest.approx([CASE["x_gp"], -CASE["x_gp"]], abs=0.01)
    assert [one.series for one in load] == pytest.approx(CASE["x_ls"], abs=0.01)
    assert [one.shunt for one in load] == pytest.approx([CASE["x_lp"], -CASE["x_lp"]], abs=0.01)
    assert {one.shunt_side for one in source + load} == {"termination"}


@pytest.mark.parametrize("wanted", [170 - 204j, 170 + 60j, 400 + 0j, 20 - 5j, 50 + 30j])
def test_both_networks_present_the_wanted_impedance(wanted):
    solutions = lnetwork.synthesise(wanted)
    assert solutions
    for one in solutions:
        assert one.presented() == pytest.approx(wanted, rel=1e-9)
        assert one.shunt_side == ("device" if wanted.real > 50 else "termination")


def reactance(media, value, shunt):
    kind, size = lnetwork.element(value, CASE["frequency_hz"])
    if kind == "L":
        return media.shunt_inductor(size) if shunt else media.inductor(size)
    return media.shunt_capacitor(size) if shunt else media.capacitor(size)


@pytest.mark.parametrize("pick", [0, 1])
def test_cascade_with_both_networks_reaches_the_available_gain(pick):
    frequency = skrf.Frequency(CASE["frequency_hz"], CASE["frequency_hz"], 1, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0=50)
    device = skrf.Network(frequency=frequency, s=S[np.newaxis], z0=50)
    gamma_g, gamma_l = twoport.simultaneous_match(S)
    source = lnetwork.synthesise(twoport.impedance(gamma_g))[pick]
    load = lnetwork.synthesise(twoport.impedance(gamma_l))[pick]
    chain = (reactance(media, source.shunt, True) ** reactance(media, source.series, False) ** device
             ** reactance(media, load.series, False) ** reactance(media, load.shunt, True))
    s21_db = 20 * math.log10(abs(chain.s[0, 1, 0]))
    assert s21_db == pytest.approx(CASE["mag_db"], abs=0.05)
    assert 20 * math.log10(abs(chain.s[0, 0, 0])) < -30
    assert 20 * math.log10(abs(chain.s[0, 1, 1])) < -30


def test_worst_stability_in_both_orders():
    rising = np.array([S, S * 0.5, S * 0.9])
    for order in (rising, rising[::-1]):
        worst = twoport.worst_stability(order)
        factors = twoport.stability(order)
        assert worst["k_min"] == pytest.approx(min(factors["k"]))
        assert worst["delta_max"] == pytest.approx(max(abs(factors["delta"])))
    assert twoport.worst_stability(rising)["k_at"] != twoport.worst_stability(rising[::-1])["k_at"]


@pytest.mark.parametrize("bad", [
    [[0.8, 0.07], [1.1]],
    [[0.8, float("nan")], [1.1, 0.4]],
    [[0.8, 0.07], [float("inf"), 0.4]],
    [["0.8", "abc"], [1.1, 0.4]],
    None,
])
def test_missing_or_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        twoport.stability(bad)


def test_garbled_polar_input_fails():
    with pytest.raises(ValueError):
        twoport.from_polar([[0.8, 0.07]], CASE["s_degrees"])


def test_unstable_two_port_has_no_simultaneous_match():
    unstable = S.copy()
    unstable[0, 1] *= 20
    with pytest.raises(ValueError, match="not unconditionally stable"):
        twoport.simultaneous_match(unstable)


@pytest.mark.parametrize("bad", [0 + 10j, -5 + 1j, complex(math.nan, 0)])
def test_l_network_refuses_impossible_impedance(bad):
    with pytest.raises(ValueError):
        lnetwork.synthesise(bad)
