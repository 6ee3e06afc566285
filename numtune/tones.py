"""Tone amplitudes of a sampled waveform, and the intercept point of a two-tone test."""

import math

import numpy as np


def amplitude(time, signal, frequency):
    """Amplitude of one tone, by correlation over a window of whole periods.

    The window must hold a whole number of periods of every tone in the signal, or the tones
    leak into each other.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("time and signal must be equal, and hold 16 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the waveform holds a value that is not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the waveform must be sampled evenly in rising time")
    span = time[-1] - time[0] + step.mean()
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    phase = 2 * math.pi * frequency * time
    return 2 * abs(np.mean(signal * np.exp(-1j * phase)))


def dbm(amplitude_volts, resistance=50.0):
    return 10 * math.log10(amplitude_volts ** 2 / (2 * resistance) / 1e-3)


def input_intercept_dbm(input_dbm, fundamental_dbm, third_order_dbm):
    """IIP3 from one tone's available input power and its output and third-order output powers."""
    for value in (input_dbm, fundamental_dbm, third_order_dbm):
        if not math.isfinite(value):
            raise ValueError("a power is not finite")
    gain = fundamental_dbm - input_dbm
    return fundamental_dbm + (fundamental_dbm - third_order_dbm) / 2 - gain


def worst_intercept_dbm(input_dbm, fundamentals_dbm, thirds_dbm):
    """The lower IIP3 of the two sides of a two-tone test (lower and upper tone with its product)."""
    if len(fundamentals_dbm) != 2 or len(thirds_dbm) != 2:
        raise ValueError("a two-tone test has two tones and two third-order products")
    return min(input_intercept_dbm(input_dbm, one, other) for one, other in zip(fundamentals_dbm, thirds_dbm))
