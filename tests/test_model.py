"""The model's cascade and noise algebra against networks with known answers."""

import math

import numpy as np
import pytest

from numtune import model

K_T0 = 4 * model.BOLTZMANN * model.T0


def passive(y, temperature=model.T0):
    """A passive two-port's Y and its thermal noise currents, 4 k T Re(Y), for one frequency."""
    y = np.asarray(y, dtype=complex)[None]
    return y, 4 * model.BOLTZMANN * temperature * np.real(y)


def tee_pad():
    """Matched T pad of power loss 2 in 50 ohm, as nodal admittances of its three resistors."""
    series, shunt = 8.578644, 141.421356
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]])
    return np.linalg.inv(z)


def test_matched_pad_at_290_k_has_its_loss_as_noise_figure():
    a, ca = model.two_port(*passive(tee_pad()))
    assert model.noise_figure_db(ca)[0] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_two_pads_in_cascade_add_their_losses():
    pad = model.two_port(*passive(tee_pad()))
    _, ca = model.cascade(pad, pad)
    assert model.noise_figure_db(ca)[0] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_a_hot_pad_is_noisier_by_its_temperature():
    a, ca = model.two_port(*passive(tee_pad(), temperature=2 * model.T0))
    assert model.noise_figure_db(ca)[0] == pytest.approx(10 * math.log10(1 + 2 * (2 - 1)), abs=1e-6)


def test_series_resistor_measured_as_a_grounded_one_port():
    resistance = 25.0
    a, ca = model.one_port_series(np.array([1 / resistance + 0j]), np.array([K_T0 / resistance]))
    assert a[0, 0, 1] == pytest.approx(resistance)
    assert a[0, 1, 0] == 0
    assert model.noise_figure_db(ca)[0] == pytest.approx(10 * math.log10(1 + resistance / 50), abs=1e-9)


def test_shunt_conductance():
    conductance = 1 / 200.0
    a, ca = model.shunt(np.array([conductance + 0j]), np.array([K_T0 * conductance]))
    assert model.noise_figure_db(ca)[0] == pytest.approx(10 * math.log10(1 + 50 * conductance), abs=1e-9)


def test_passive_network_from_a_complex_source_has_the_inverse_of_its_available_gain():
    # series 20 ohm, then a shunt of 80 ohm with 1 pF at 2.6 GHz, from 30 + j40 ohm, all at 290 K
    resistance, shunt_y, source = 20.0, 1 / 80 + 2j * math.pi * 2.6e9 * 1e-12, 30 + 40j
    series = model.one_port_series(np.array([1 / resistance + 0j]), np.array([K_T0 / resistance]))
    shunt = model.shunt(np.array([shunt_y]), np.array([K_T0 * shunt_y.real]))
    _, ca = model.cascade(series, shunt)
    shunt_z = 1 / shunt_y
    open_voltage = shunt_z / (source + resistance + shunt_z)
    output = shunt_z * (source + resistance) / (source + resistance + shunt_z)
    available_gain = (abs(open_voltage) ** 2 / output.real) / (1 / source.real)
    assert model.noise_figure_db(ca, source)[0] == pytest.approx(-10 * math.log10(available_gain), abs=1e-9)
    # the same network with its elements the other way round is another network
    _, reversed_ca = model.cascade(shunt, series)
    assert model.noise_figure_db(reversed_ca, source)[0] != pytest.approx(model.noise_figure_db(ca, source)[0], abs=1e-3)


def test_chain_matrix_of_a_series_resistor_from_its_admittances():
    resistance = 30.0
    y = np.array([[1, -1], [-1, 1]]) / resistance
    a, _ = model.two_port(*passive(y))
    assert a[0] == pytest.approx(np.array([[1, resistance], [0, 1]]))


def test_a_pad_has_its_loss_in_s21():
    a, _ = model.two_port(*passive(tee_pad()))
    import skrf
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.6e9], unit="hz"), a=a, z0=50)
    assert abs(network.s[0, 1, 0]) == pytest.approx(1 / math.sqrt(2), abs=1e-6)
    assert abs(network.s[0, 0, 0]) == pytest.approx(0, abs=1e-6)


class OnePoint:
    """Blocks of one frequency: every block a 50 ohm through, a matched pad as the stage."""

    def __init__(self):
        through = np.array([[1, -1], [-1, 1]])[None] / 1e-3
        zero = np.zeros((1, 2, 2), complex)
        pad, noise = passive(tee_pad())
        self.blocks = model.Blocks(
            frequency=np.array([2.6e9]), supply=np.linspace(4e-3, 7e-3, 16), gate_voltage=0.9,
            stage={8: (pad, noise)}, bank={code: (np.array([1e-12j]), np.array([0.0])) for code in range(16)},
            one_ports={name: (np.array([1e3 + 0j]), np.array([0.0])) for name in ("board_coil", "bonds")}
            | {name: (np.array([1e-12j]), np.array([0.0])) for name in ("pad", "drain_feed", "shunt_coil")},
            two_ports={"input": (through.astype(complex), zero), "output": (through.astype(complex), zero)})


def test_codes_out_of_range_are_refused():
    one = model.Model(OnePoint().blocks)
    for bias, cap in ((16, 4), (8, 16), (-1, 4), (8, 2.5)):
        with pytest.raises(ValueError):
            one.chain(bias, cap)


def test_a_stage_never_simulated_is_an_error():
    one = model.Model(OnePoint().blocks)
    with pytest.raises(ValueError):
        one.chain(3, 4)


def test_frequency_outside_the_model_is_refused():
    one = model.Model(OnePoint().blocks)
    with pytest.raises(ValueError):
        one.s11(3.0e9, 8, 4)


def test_maximum_available_gain_up_to_the_drain_of_a_pad():
    one = model.Model(OnePoint().blocks)
    assert 10 * math.log10(one.maximum_available_gain(8, 15)[0]) == pytest.approx(-10 * math.log10(2), abs=1e-3)


def test_trim_sweep_holds_both_band_centres_and_the_tester_frequencies():
    points = np.concatenate([np.linspace(start, stop, count) for count, start, stop in model.segments(model.TRIM_SWEEP)])
    for frequency in (2.44e9, *model.TESTER_FREQUENCIES):
        assert frequency in points
    assert model.segments(model.SWEEP) == (model.SWEEP,)


def test_sweep_segments_are_read_in_rising_frequency_once(tmp_path):
    rows = {0: [(2.44e9, 1.0, 2.0)], 1: [(2.45e9, 3.0, 4.0), (2.6e9, 5.0, 6.0), (2.75e9, 7.0, 8.0)],
            2: [(2.6e9, 5.0, 6.0)]}
    for n, lines in rows.items():
        (tmp_path / f"bank_{n}.txt").write_text("".join(f"{f:.10e} {re:g} {im:g}\n" for f, re, im in lines))
    sweep = (model.TRIM_SWEEP[0], model.TRIM_SWEEP[1], (1, 2.6e9, 2.6e9))
    frequency, y, _ = model._read(tmp_path, "bank", sweep, (1,), noise=False)
    assert list(frequency) == [2.44e9, 2.45e9, 2.6e9, 2.75e9]
    assert list(y[:, 0, 0]) == [1 + 2j, 3 + 4j, 5 + 6j, 7 + 8j]


def test_an_alteration_of_an_unknown_deck_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no deck named output"):
        model.simulate(".param vdd=1.8\n", None, tmp_path, alterations={"output": ["alter r.xout.rco_series ac = 1e-6"]})
    assert not any(tmp_path.iterdir())
