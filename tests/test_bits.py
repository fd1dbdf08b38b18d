# Bit scoring against the sampler

import numpy as np
import pytest

from meas import bits, wave

STEP = 1e-9
SLOW = 5e-6


def logic_trace(bit_pattern, strobe_delay=30e-9, wrong=(), extra=(), missing=(), early=False):
    """Build SCLK, raw, strobe, bit and ready traces for a known bit pattern."""
    count = len(bit_pattern)
    time = np.arange(0, (count + 6) * SLOW, STEP)
    sclk = np.zeros_like(time)
    raw = np.zeros_like(time)
    strobe = np.zeros_like(time)
    bit = np.zeros_like(time)
    ready = (time > 4 * SLOW + 50e-9).astype(float)
    for index in range(count + 5):
        start = (index + 1) * SLOW
        sclk[(time >= start) & (time < start + SLOW / 2)] = 1.0
    for index, value in enumerate(bit_pattern):
        start = (index + 5) * SLOW
        raw[time >= start + 0.5e-9] = value
        carried = 1 - value if index in wrong else value
        if index not in missing:
            for repeat in range(2 if index in extra else 1):
                at = start + strobe_delay + repeat * 20e-9
                strobe[(time >= at) & (time < at + 8e-9)] = 1.0
        bit[time >= start + strobe_delay] = carried
    if early:
        strobe[(time >= 2 * SLOW + 30e-9) & (time < 2 * SLOW + 38e-9)] = 1.0
    return time, sclk * 1.8, raw * 1.8, strobe * 1.8, bit * 1.8, ready * 1.8


PATTERN = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1]


def test_clean_run_scores_one():
    result = bits.check_bits(*logic_trace(PATTERN), level=0.9)
    print(f"{result.good} of {result.slow_edges} slow edges good")
    assert result.ok_ratio == 1.0
    assert result.early_strobes == 0
    assert result.bits == PATTERN[: result.slow_edges]


def test_wrong_bit_both_values():
    for index in (1, 3):
        result = bits.check_bits(*logic_trace(PATTERN, wrong=(index,)), level=0.9)
        assert result.good == result.slow_edges - 1


def test_double_and_missing_strobes_fail():
    for case in ({"extra": (2,)}, {"missing": (4,)}):
        result = bits.check_bits(*logic_trace(PATTERN, **case), level=0.9)
        assert result.good == result.slow_edges - 1


def test_early_strobe_counted():
    assert bits.check_bits(*logic_trace(PATTERN, early=True), level=0.9).early_strobes == 1


def test_no_ready_fails():
    time, sclk, raw, strobe, bit, ready = logic_trace(PATTERN)
    with pytest.raises(wave.WaveformError):
        bits.check_bits(time, sclk, raw, strobe, bit, np.zeros_like(ready), level=0.9)


def test_raw_moving_between_edges_fails():
    time, sclk, raw, strobe, bit, ready = logic_trace(PATTERN)
    flip = (time >= 7 * SLOW + 130e-9) & (time < 8 * SLOW)
    raw[flip] = 1.8 - raw[flip]
    with pytest.raises(wave.WaveformError, match="lost its state"):
        bits.check_bits(time, sclk, raw, strobe, bit, ready, level=0.9)


def test_mean_over_periods():
    time = np.linspace(0, 10, 10001)
    value = np.where((time % 2) < 1, 3.0, 1.0)
    assert bits.mean_over_periods(time, value, [2.0, 4.0, 6.0]) == pytest.approx(2.0, rel=1e-3)
