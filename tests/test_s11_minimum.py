import numpy as np
import pytest

from numtune.plots import s11_minimum

FREQUENCY = np.linspace(1.6e9, 4.0e9, 241)


def series_rlc_s11(resonance, resistance=60.0, inductance=3e-9):
    # |S11| of a series RLC into 50 ohm is lowest exactly where its reactance vanishes
    omega = 2 * np.pi * FREQUENCY
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
    impedance = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    return (impedance - 50) / (impedance + 50)


@pytest.mark.parametrize("resonance", [2.0e9, 2.6e9, 2.6351e9, 3.55e9])
def test_known_minimum_between_points(resonance):
    assert s11_minimum(FREQUENCY, series_rlc_s11(resonance)) == pytest.approx(resonance, abs=0.2e6)


def test_uneven_frequency_steps():
    frequency = np.sort(np.concatenate([FREQUENCY, FREQUENCY[:-1] + 3.3e6]))
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * 2.71e9) ** 2 * 3e-9)
    impedance = 60 + 1j * (omega * 3e-9 - 1 / (omega * capacitance))
    assert s11_minimum(frequency, (impedance - 50) / (impedance + 50)) == pytest.approx(2.71e9, abs=0.2e6)


def test_minimum_outside_the_sweep():
    with pytest.raises(ValueError, match="end of the sweep"):
        s11_minimum(FREQUENCY, series_rlc_s11(4.5e9))


@pytest.mark.parametrize("garble", ["nan", "falling", "short", "mismatched", "zero"])
def test_garbled_sweep(garble):
    frequency, s11 = FREQUENCY.copy(), series_rlc_s11(2.6e9)
    if garble == "nan":
        s11[100] = np.nan
    elif garble == "falling":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, s11 = frequency[:2], s11[:2]
    elif garble == "mismatched":
        s11 = s11[:-1]
    elif garble == "zero":
        s11[50] = 0
    with pytest.raises(ValueError):
        s11_minimum(frequency, s11)
