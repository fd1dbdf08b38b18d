# Triangle figures of the slow-oscillator blocks

import numpy as np
import pytest

from meas import triangle
from meas.wave import WaveformError, edges

VTH_HIGH = 1.05
VTH_LOW = 0.76
MARGIN = 0.012
STEP = 0.5e-9


def bench_triangle(slope_up, slope_down, comparator_high, comparator_low, reversal_high, reversal_low,
                   periods=4):
    """A triangle whose direction the bench reverses beyond each trip point, sampled every STEP."""
    top_level, bottom_level = VTH_HIGH + MARGIN, VTH_LOW - MARGIN
    corners = [(0.0, 0.9)]
    turns = []
    time, level = 0.0, 0.9
    for _ in range(periods):
        # up to the top level, on for the reversal delay, then down
        time += (top_level - level) / slope_up
        turns.append((time, True))
        time += reversal_high
        level = top_level + slope_up * reversal_high
        corners.append((time, level))
        time += (level - bottom_level) / slope_down
        turns.append((time, False))
        time += reversal_low
        level = bottom_level - slope_down * reversal_low
        corners.append((time, level))
    time += (top_level - level) / slope_up
    corners.append((time, top_level))

    samples = np.arange(0.0, time, STEP)
    corner_time, corner_level = zip(*corners)
    vint = np.interp(samples, corner_time, corner_level)

    # Direction and comparator as fast ramps between 0 and 1.8 V
    def steps(events):
        signal = np.zeros_like(samples)
        for when, rising in events:
            ramp = np.clip((samples - when) / 0.1e-9 + 0.5, 0, 1)
            signal = np.maximum(signal, ramp) if rising else np.minimum(signal, 1 - ramp)
        return 1.8 * signal

    direction = steps(turns)
    switches = [(when + comparator_high, True) for when in edges(samples, vint, VTH_HIGH, True)]
    switches += [(when + comparator_low, False) for when in edges(samples, vint, VTH_LOW, False)]
    comparator = steps(sorted(switches))
    return samples, vint, direction, comparator


@pytest.mark.parametrize("reversal_high, reversal_low", [(3e-9, 8e-9), (8e-9, 3e-9)])
def test_cycle_figures_of_known_triangle(reversal_high, reversal_low):
    time, vint, direction, comparator = bench_triangle(1.3e5, 1.1e5, 50e-9, 20e-9, reversal_high, reversal_low)
    cycles = triangle.triangle_cycles(time, vint, direction, comparator, VTH_HIGH, VTH_LOW, 0.9)
    print(f"{len(cycles)} cycles, last {cycles[-1]}")
    assert len(cycles) == 3
    last = cycles[-1]
    assert last.slope_up == pytest.approx(1.3e5, rel=1e-4)
    assert last.slope_down == pytest.approx(1.1e5, rel=1e-4)
    assert last.comparator_high == pytest.approx(50e-9, abs=0.2e-9)
    assert last.comparator_low == pytest.approx(20e-9, abs=0.2e-9)
    assert last.reversal_high == pytest.approx(reversal_high, abs=0.2e-9)
    assert last.reversal_low == pytest.approx(reversal_low, abs=0.2e-9)
    assert last.delay_high == pytest.approx(50e-9 + reversal_high, abs=0.4e-9)


def test_comparator_after_the_reversal_fails():
    time, vint, direction, comparator = bench_triangle(1.3e5, 1.1e5, 120e-9, 20e-9, 3e-9, 3e-9)
    with pytest.raises(WaveformError, match="comparator"):
        triangle.triangle_cycles(time, vint, direction, comparator, VTH_HIGH, VTH_LOW, 0.9)


def test_trip_points_in_both_sweep_directions():
    up = np.linspace(0.7, 1.1, 2001)
    output = np.where(up >= 1.0501, 1.8, 0.0)
    assert triangle.trip_point(up, output, 0.9, rising=True) == pytest.approx(1.0501, abs=2e-4)
    down = up[::-1]
    output = np.where(down > 0.7607, 1.8, 0.0)
    assert triangle.trip_point(down, output, 0.9, rising=False) == pytest.approx(0.7607, abs=2e-4)


def test_sweep_without_a_trip_fails():
    sweep = np.linspace(0.7, 1.1, 401)
    with pytest.raises(WaveformError):
        triangle.trip_point(sweep, np.zeros_like(sweep), 0.9, rising=True)


def test_line_crossing_of_known_corner():
    time = np.linspace(-1e-6, 1e-6, 2001)
    signal = np.where(time < 30e-9, 1.0 + 1e5 * time, 1.0 + 1e5 * 30e-9 - 2e5 * (time - 30e-9))
    crossing = triangle.line_crossing(time, signal, 0.0, (-500e-9, -10e-9), (100e-9, 600e-9))
    assert crossing == pytest.approx(30e-9, abs=1e-12)


def test_window_slope_averages_both_ramps():
    time, vint, _, _ = bench_triangle(1.3e5, 1.1e5, 50e-9, 20e-9, 3e-9, 3e-9)
    slope = triangle.window_slope(time, vint, 0.0, time[-1], VTH_LOW, VTH_HIGH, 0.7)
    assert slope == pytest.approx(1.2e5, rel=1e-3)


def test_triangle_period_known_answers():
    assert triangle.triangle_period(1.05, 0.75, 1e5, 1e5, 0.0, 0.0) == pytest.approx(6e-6)
    # 0.3 V plus 5 mV and 2 mV of overshoot, at 1e5 up and 2e5 V/s down
    period = triangle.triangle_period(1.05, 0.75, 1e5, 2e5, 50e-9, 10e-9)
    assert period == pytest.approx(0.307 * (1e-5 + 0.5e-5))
    swapped = triangle.triangle_period(1.05, 0.75, 1e5, 2e5, 10e-9, 50e-9)
    assert swapped == pytest.approx((0.3 + 1e-3 + 10e-3) * (1e-5 + 0.5e-5))
    with pytest.raises(ValueError):
        triangle.triangle_period(0.75, 1.05, 1e5, 1e5, 0.0, 0.0)
