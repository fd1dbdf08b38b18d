# Duty cycle and frequency

import numpy as np
import pytest

from meas import wave


def square(frequency, duty, periods=20, points_per_period=1000, delay=0.13e-9, edge=0.05):
    period = 1 / frequency
    time = np.linspace(0, periods * period, periods * points_per_period + 1) + delay
    phase = ((time - delay) / period) % 1.0
    signal = np.interp(phase, [0, edge, duty, duty + edge, 1], [0, 1.8, 1.8, 0, 0])
    return time, signal


def test_frequency_of_known_square():
    time, signal = square(35e6, 0.5)
    assert wave.frequency(time, signal, 0.9, skip=2) == pytest.approx(35e6, rel=1e-3)


def test_duty_of_unequal_halves_both_ways():
    for duty in (0.3, 0.7):
        time, signal = square(8e6, duty)
        measured = wave.duty(time, signal, 0.9, skip=1)
        print(f"duty {duty}: measured {measured:.4f}")
        assert measured == pytest.approx(duty, abs=2e-3)


def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert wave.edges(time, signal, 0.25) == pytest.approx([0.25])
    assert wave.edges(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_too_few_edges_fail():
    time = np.linspace(0, 1, 100)
    with pytest.raises(wave.WaveformError):
        wave.frequency(time, np.zeros(100), 0.9)
    with pytest.raises(wave.WaveformError):
        wave.duty(time, np.zeros(100), 0.9)
