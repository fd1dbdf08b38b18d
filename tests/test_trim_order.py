"""Trim-order bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_order  # noqa: E402
from meas.wave import WaveformError  # noqa: E402


def square(frequency, stop=12e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    return time, np.where((time * frequency) % 1 < 0.5, 1.8, 0.0)


def test_window_frequency_known_answer():
    time, wave = square(22.45e6)
    assert trim_order.window_frequency(time, wave, 0.9, 5e-6, 10e-6) == pytest.approx(22.45e6, rel=1e-3)


def test_window_frequency_needs_edges():
    time, wave = square(1e6)
    with pytest.raises(WaveformError):
        trim_order.window_frequency(time, wave, 0.9, 5e-6, 10e-6)


def test_code_seen_bit_order():
    time = np.linspace(0, 12e-6, 1201)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    # trim4 first: 16 and 1 read apart
    assert trim_order.code_seen(time, [high, low, low, low, low], 0.9, 5e-6, 10e-6) == 16
    assert trim_order.code_seen(time, [low, low, low, low, high], 0.9, 5e-6, 10e-6) == 1


def test_code_seen_moving_bit():
    time = np.linspace(0, 12e-6, 1201)
    step = np.where(time > 7e-6, 1.8, 0.0)
    low = np.zeros_like(time)
    assert trim_order.code_seen(time, [step, low, low, low, low], 0.9, 5e-6, 10e-6) == -1


def test_deck_edits_fail_on_missing_line():
    with pytest.raises(trim_order.BenchError):
        trim_order.replace_once("vbypass bypass 0 0\n", "vbypass bypass 0 {vdd}", "x")
