import math

import numpy as np
import pytest

from numtune import lnetwork, twoport

FREQUENCY = 2.6e9
OMEGA = 2 * math.pi * FREQUENCY

# A series impedance between a 50 ohm source and the network: its output impedance is
# 200 - j80 ohm and its available gain is exactly 50 / 200.
DEVICE = np.array([[1, 150 - 80j], [0, 1]], dtype=complex)


def test_abcd_of_a_series_resistor():
    resistance = 30.0
    s = np.array([[resistance / (resistance + 100), 100 / (resistance + 100)],
                  [100 / (resistance + 100), resistance / (resistance + 100)]])
    assert twoport.abcd(s) == pytest.approx(np.array([[1, resistance], [0, 1]]), abs=1e-12)


def test_abcd_of_a_shunt_conductance():
    conductance = 0.01
    denominator = 2 + conductance * 50
    s = np.array([[-conductance * 50 / denominator, 2 / denominator], [2 / denominator, -conductance * 50 / denominator]])
    assert twoport.abcd(s) == pytest.approx(np.array([[1, 0], [conductance, 1]]), abs=1e-12)


def test_transducer_gain_of_a_through():
    assert twoport.transducer_gain(np.eye(2), 50) == pytest.approx(1.0)
    assert twoport.transducer_gain(np.eye(2), 100) == pytest.approx(4 * 100 * 50 / 150 ** 2)


def test_lossless_optimum_is_the_conjugate_l_network():
    found = lnetwork.lossy_output(DEVICE, 50, FREQUENCY, coil_q=1e9)
    assert found.gain == pytest.approx(0.25, rel=1e-6)
    wanted = [one for one in lnetwork.synthesise(200 + 80j) if one.series < 0 and one.shunt > 0]
    assert len(wanted) == 1
    assert found.inductance == pytest.approx(wanted[0].shunt / OMEGA, rel=1e-3)
    assert found.capacitance == pytest.approx(-1 / (OMEGA * wanted[0].series), rel=1e-3)
    assert found.coil_loss < 1e-6 and found.capacitor_loss == 0


def test_lossy_optimum_beats_the_conjugate_sizing():
    wanted = [one for one in lnetwork.synthesise(200 + 80j) if one.series < 0 and one.shunt > 0][0]
    conjugate = (wanted.shunt / OMEGA, -1 / (OMEGA * wanted.series))
    conjugate_gain = twoport.transducer_gain(DEVICE @ lnetwork.output_chain(*conjugate, FREQUENCY, 6, 0.5), 50)
    found = lnetwork.lossy_output(DEVICE, 50, FREQUENCY, coil_q=6, capacitor_esr=0.5)
    assert conjugate_gain < found.gain < 0.25
    assert 0 < found.coil_loss < 1 and 0 < found.capacitor_loss < found.coil_loss


def test_losses_add_up_with_the_load():
    coil, capacitor = lnetwork.output_losses(5e-9, 0.5e-12, FREQUENCY, coil_q=6, capacitor_esr=2, plate=50e-15)
    omega_l = OMEGA * 5e-9
    drain = 1 + (1 / 50 + 1j * OMEGA * 50e-15) * complex(2, -1 / (OMEGA * 0.5e-12))
    coil_power = abs(drain) ** 2 / abs(complex(omega_l / 6, omega_l)) ** 2 * omega_l / 6 / 2
    capacitor_power = abs(1 / 50 + 1j * OMEGA * 50e-15) ** 2 * 2 / 2
    total = coil_power + capacitor_power + 1 / 100
    assert coil == pytest.approx(coil_power / total)
    assert capacitor == pytest.approx(capacitor_power / total)


@pytest.mark.parametrize("arguments", [dict(coil_q=-6), dict(coil_q=math.inf), dict(coil_q=6, capacitor_esr=-1)])
def test_bad_element_losses_fail(arguments):
    with pytest.raises(ValueError):
        lnetwork.lossy_output(DEVICE, 50, FREQUENCY, **arguments)


def test_bad_device_fails():
    with pytest.raises(ValueError):
        lnetwork.lossy_output(np.array([[1, np.nan], [0, 1]]), 50, FREQUENCY, coil_q=6)
    with pytest.raises(ValueError):
        twoport.abcd(np.array([[0.5, 0.1], [0, 0.5]]))
    with pytest.raises(ValueError):
        twoport.transducer_gain(np.eye(2), -50)
