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


SCHEMATIC = """.subckt noise_amp vdd vss vref tia_out
XR1 tap vref vss sky130_fd_pr__res_high_po_0p35 L=205 mult=1 m=1
XR2 vref tap vss sky130_fd_pr__res_high_po_0p35 L=205 mult=1 m=1
XMA1 stage1 tap tail_amp vss sky130_fd_pr__nfet_01v8_lvt L=2.4 W=50 nf=1
.ends
.subckt other a b
XR9 tap b 0 sky130_fd_pr__res_high_po_0p35 L=10
.ends
"""

EXTRACTED = """* noise_amp, extracted by Magic
.subckt noise_amp vdd vss vref
+ tia_out
X61 net_7 net_6 vss sky130_fd_pr__res_high_po_0p35 l=205
X62 vref
+ tap vss sky130_fd_pr__res_high_po_0p35 l=205
X97 stage1 tap tail_amp vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=2.4
X169 TAP vref vss sky130_fd_pr__res_high_po_0p35 l=205
Cw92 inn tap 3.3e-15
.ends
"""


def test_divider_resistors_are_found_in_both_netlists():
    assert jitter.net_resistors(SCHEMATIC, "noise_amp", "tap") == ["xr1", "xr2"]
    assert jitter.net_resistors(EXTRACTED, "noise_amp", "tap") == ["x62", "x169"]


def test_netlist_without_a_divider_resistor_is_an_error():
    with pytest.raises(jitter.BenchError):
        jitter.net_resistors(SCHEMATIC.replace("XR1 tap", "XR1 top").replace("vref tap", "vref top"),
                             "noise_amp", "tap")
    with pytest.raises(jitter.BenchError):
        jitter.net_resistors(SCHEMATIC, "noise_amp_missing", "tap")


def test_divider_density_sums_every_divider_resistor():
    plot = noise_plot({
        "onoise_r.xamp.x62.rbody_thermal": 3.0,
        "onoise_r.xamp.x169.rbody_thermal": 4.0,
        "onoise_r.xamp.x1690.rbody_thermal": 100.0,
    })
    density = jitter.divider_density(plot, ["xamp.x62.", "xamp.x169."])
    assert density == pytest.approx(np.full_like(FREQ, 5.0))


def test_transient_deck_runs_the_whole_slow_oscillator(tmp_path):
    deck = jitter.transient_deck(tmp_path, "header.spice", "cells.spice", 1.8)
    assert "\nXslow vdd vss vref enable ib_amp ib_pump ib_comp sclk slow_osc\n" in deck
    assert deck.count(" edge_flop\n") == jitter.STOP_EDGE
    assert "stop when v(done) > 0.5" in deck
