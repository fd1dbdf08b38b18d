# Noise integration and jitter weighting

import shutil
import subprocess

import numpy as np
import pytest

from meas import noise, raw

RC_DECK = """rc network noise
v1 in 0 dc 0 ac 1
r1 in out {resistance}
c1 out 0 {capacitance}
.options temp=27
.control
set num_threads=1
set filetype={filetype}
noise v(out) v1 dec 40 1 1e12
setplot noise1
write {rawfile} all
.endc
.end
"""


def run_rc_noise(tmp_path, resistance, capacitance, filetype="binary"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rawfile = tmp_path / "rc.raw"
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(resistance=resistance, capacitance=capacitance,
                                   filetype=filetype, rawfile=rawfile))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    spectrum = raw.find_plot(raw.read_raw(rawfile), "noise spectral")
    return spectrum["frequency"].real, spectrum["onoise_spectrum"].real


@pytest.mark.parametrize("capacitance", [1e-12, 2e-12])
def test_ktc_of_rc_network(tmp_path, capacitance):
    print(f"integrating .noise of 100 kOhm and {capacitance:g} F")
    freq, density = run_rc_noise(tmp_path, 100e3, capacitance)
    measured = noise.band_rms(freq, density)
    assert measured == pytest.approx(noise.ktc_rms(capacitance), rel=0.01)


def test_ktc_independent_of_resistance(tmp_path):
    freq, density = run_rc_noise(tmp_path, 1e6, 1e-12, filetype="ascii")
    assert noise.band_rms(freq, density) == pytest.approx(64.4e-6, rel=0.01)


def white_current_on_cap(current_density, capacitance):
    freq = np.logspace(2, 10, 4001)
    return freq, np.sqrt(current_density) / (2 * np.pi * freq * capacitance)


def test_period_sigma_of_white_current():
    current_density = 1e-26
    capacitance = 4e-12
    ich = 0.5e-6
    fs = 200e3
    slope = ich / capacitance
    freq, density = white_current_on_cap(current_density, capacitance)

    expected = np.sqrt(current_density / (2 * fs)) / ich
    period = noise.period_sigma(freq, density, fs, slope)
    estimate = noise.jitter_estimate(freq, density, fs, slope)
    print(f"period {period * 1e9:.3f} ns, estimate {estimate * 1e9:.3f} ns, expected {expected * 1e9:.3f} ns")
    assert period == pytest.approx(expected, rel=0.01)
    assert estimate == pytest.approx(expected / np.pi, rel=0.01)


def test_period_sigma_scales_with_slope_and_fs():
    freq, density = white_current_on_cap(1e-26, 4e-12)
    base = noise.period_sigma(freq, density, 200e3, 0.125e6)
    assert noise.period_sigma(freq, density, 200e3, 0.25e6) == pytest.approx(base / 2, rel=1e-6)
    assert noise.period_sigma(freq, density, 400e3, 0.125e6) == pytest.approx(base / np.sqrt(2), rel=0.02)


def test_band_rms_of_flat_density():
    freq = np.logspace(0, 6, 601)
    density = np.full_like(freq, 10e-9)
    assert noise.band_rms(freq, density, low=1e3, high=1e5) == pytest.approx(10e-9 * np.sqrt(99e3), rel=1e-6)


def test_bad_spectra_fail():
    freq = np.logspace(0, 6, 11)
    with pytest.raises(ValueError):
        noise.band_rms(freq[::-1], np.ones(11))
    with pytest.raises(ValueError):
        noise.band_rms(freq, np.ones(10))
    with pytest.raises(ValueError):
        noise.band_rms(freq, np.full(11, np.nan))
    with pytest.raises(ValueError):
        noise.jitter_estimate(freq, np.ones(11), fs=1e7, slope=1.0)


def test_realised_periods_constant_current():
    # Down ramps of 3 us and up ramps of 2 us under a 10 nA current
    time = np.linspace(0.0, 20e-6, 2001)
    current = np.full_like(time, 10e-9)
    rise = np.array([0.0, 5e-6, 10e-6])
    fall = rise[:-1] + 3e-6
    errors = noise.realised_periods(time, current, rise, fall, current_up=0.4e-6, current_down=0.6e-6)
    expected = 10e-9 * 3e-6 / 0.6e-6 - 10e-9 * 2e-6 / 0.4e-6
    assert errors.size == 2
    assert errors == pytest.approx(expected, rel=1e-9)


def test_realised_periods_sign_of_each_ramp():
    # A pulse in the down ramp lengthens the period, one in the up ramp shortens it
    time = np.linspace(0.0, 10e-6, 10001)
    rise = np.array([0.0, 5e-6, 10e-6])
    fall = np.array([2.5e-6, 7.5e-6])
    current = np.where((time > 1e-6) & (time < 2e-6), 5e-9, 0.0) + np.where((time > 8e-6) & (time < 9e-6), 5e-9, 0.0)
    errors = noise.realised_periods(time, current, rise, fall, current_up=0.5e-6, current_down=0.5e-6)
    assert errors[0] == pytest.approx(1e-8, rel=1e-2)
    assert errors[1] == pytest.approx(-1e-8, rel=1e-2)


def test_realised_periods_needs_one_fall_a_period():
    time = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(ValueError):
        noise.realised_periods(time, np.zeros_like(time), np.array([0.0, 5e-6, 10e-6]), np.array([2.5e-6]), 1e-6, 1e-6)
