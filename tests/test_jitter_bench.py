# Jitter bench helpers

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.raw import Plot

BENCH = Path(__file__).resolve().parents[1] / "benches" / "jitter.py"
spec = importlib.util.spec_from_file_location("jitter_bench", BENCH)
jitter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jitter)

FREQ = np.logspace(2, 8, 241)


def noise_plot(sources):
    """Noise plot with the given leaf densities and their totals."""
    plot = Plot("test", "noise1", False, {"frequency": FREQ.copy()})
    total = np.zeros_like(FREQ)
    for name, density in sources.items():
        plot.vectors[name] = np.full_like(FREQ, density)
        total += density ** 2
    plot.vectors["onoise_spectrum"] = np.sqrt(total)
    return plot


def test_thermal_and_flicker_are_split_by_source():
    plot = noise_plot({
        "onoise_r.xamp.xr1.rbody_thermal": 3.0,
        "onoise_r.xamp.xr1.rbody_1overf": 1.0,
        "onoise.m.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt.id": 2.0,
        "onoise.m.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt.1overf": 5.0,
        "onoise.m.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt.igs": 7.0,
        "onoise.m.xpump.xm3.msky130_fd_pr__nfet_01v8.rd": 1.0,
        "onoise_rref_thermal": 11.0,
    })

    # add the bare device sums, which must not be counted again
    plot.vectors["onoise_r.xamp.xr1.rbody"] = np.full_like(FREQ, np.sqrt(10.0))
    plot.vectors["onoise.m.xamp.xma1.msky130_fd_pr__nfet_01v8_lvt"] = np.full_like(FREQ, np.sqrt(78.0))

    thermal2, flicker2, _ = jitter.contributions(plot)
    assert thermal2 == pytest.approx(np.full_like(FREQ, 9.0 + 4.0 + 1.0))
    assert flicker2 == pytest.approx(np.full_like(FREQ, 1.0 + 25.0))


def test_missing_thermal_sources_are_an_error():
    plot = noise_plot({"onoise_rref_thermal": 1.0})
    with pytest.raises(jitter.BenchError):
        jitter.contributions(plot)


def test_corners_of_single_poles():
    low_pass = 1 / np.sqrt(1 + (FREQ / 1e6) ** 2)
    assert jitter.falling_corner(FREQ, low_pass, low_pass[0]) == pytest.approx(1e6, rel=0.01)
    high_pass = (FREQ / 4e4) / np.sqrt(1 + (FREQ / 4e4) ** 2)
    assert jitter.rising_corner(FREQ, high_pass, 1.0) == pytest.approx(4e4, rel=0.01)


def test_response_without_a_corner_is_an_error():
    with pytest.raises(jitter.BenchError):
        jitter.falling_corner(FREQ, np.ones_like(FREQ), 1.0)
