import math

import numpy as np
import pytest

from numtune import iip3, tones

STEP = 2.5e-12
TIME = np.arange(20000) * STEP


def test_two_tones_and_a_product_are_read_apart():
    signal = 0.04 * np.sin(2 * np.pi * 2.58e9 * TIME) + 0.02 * np.cos(2 * np.pi * 2.62e9 * TIME + 0.3)
    signal += 0.001 * np.sin(2 * np.pi * 2.54e9 * TIME)
    assert tones.amplitude(TIME, signal, 2.58e9) == pytest.approx(0.04, rel=1e-6)
    assert tones.amplitude(TIME, signal, 2.62e9) == pytest.approx(0.02, rel=1e-6)
    assert tones.amplitude(TIME, signal, 2.54e9) == pytest.approx(0.001, rel=1e-5)
    assert tones.amplitude(TIME, signal, 2.66e9) == pytest.approx(0, abs=1e-9)


def test_dbm_of_a_known_amplitude():
    assert tones.dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    assert tones.dbm(0.02) == pytest.approx(-23.979, abs=0.001)


def test_intercept_of_a_known_cubic():
    # y = a x - b x^3 with two tones of amplitude A: IM3 amplitude 3 b A^3 / 4, IIP3 amplitude sqrt(4 a / 3 b)
    a, b, amplitude = 4.0, 40.0, 0.01
    fundamental = tones.dbm(a * amplitude)
    third = tones.dbm(0.75 * b * amplitude ** 3)
    expected = tones.dbm(math.sqrt(4 * a / (3 * b)))
    assert tones.input_intercept_dbm(tones.dbm(amplitude), fundamental, third) == pytest.approx(expected, abs=1e-9)


def test_worst_side_in_both_orders():
    assert tones.worst_intercept_dbm(-30, [-20, -20], [-80, -70]) == pytest.approx(-5.0)
    assert tones.worst_intercept_dbm(-30, [-20, -20], [-70, -80]) == pytest.approx(-5.0)


@pytest.mark.parametrize("frequency", [2.59e9 + 7e6, 1.234e9])
def test_window_without_whole_periods_fails(frequency):
    with pytest.raises(ValueError, match="whole number"):
        tones.amplitude(TIME, np.zeros_like(TIME), frequency)


@pytest.mark.parametrize("time, signal", [
    (TIME[:8], np.zeros(8)),
    (TIME, np.zeros(len(TIME) - 1)),
    (TIME, np.full(len(TIME), np.nan)),
    (TIME[::-1], np.zeros(len(TIME))),
])
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(ValueError):
        tones.amplitude(time, signal, 2.58e9)


def test_non_finite_power_fails():
    with pytest.raises(ValueError):
        tones.input_intercept_dbm(-30, float("nan"), -80)
    with pytest.raises(ValueError):
        tones.worst_intercept_dbm(-30, [-20], [-80])


def test_bench_grid_reads_a_known_cubic():
    # y = a x - b x^3 sampled as the two-tone bench samples its output
    time = np.arange(int(round(iip3.WINDOW / iip3.STEP))) * iip3.STEP
    a, b, amplitude = 4.0, 40.0, 0.01
    x = amplitude * (np.sin(2 * np.pi * iip3.TONES[0] * time) + np.sin(2 * np.pi * iip3.TONES[1] * time + 0.7))
    y = a * x - b * x ** 3
    fundamental = [tones.dbm(tones.amplitude(time, y, f)) for f in iip3.TONES]
    third = [tones.dbm(tones.amplitude(time, y, f)) for f in iip3.PRODUCTS]
    assert third[0] == pytest.approx(tones.dbm(0.75 * b * amplitude ** 3), abs=0.01)
    assert third[1] == pytest.approx(tones.dbm(0.75 * b * amplitude ** 3), abs=0.01)
    expected = tones.dbm(math.sqrt(4 * a / (3 * b)))
    assert tones.worst_intercept_dbm(tones.dbm(amplitude), fundamental, third) == pytest.approx(expected, abs=0.05)
