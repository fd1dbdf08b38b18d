"""Jitter from .noise spectra"""

import numpy as np

BOLTZMANN = 1.380649e-23


def _check(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.abs(np.asarray(density))
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be 1-D arrays of one length, two points at least")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    if not np.all(np.isfinite(density)):
        raise ValueError("noise density holds values that are not finite")
    return freq, density


def _integrate(freq, power):
    # Integrate on a log grid piecewise as a power law, which is exact for the
    # 1/f and f^-2 slopes of an RC spectrum where a trapezoid overshoots.
    f0, f1 = freq[:-1], freq[1:]
    p0, p1 = power[:-1], power[1:]
    total = 0.5 * (p0 + p1) * (f1 - f0)
    both = (p0 > 0) & (p1 > 0)
    slope = np.zeros_like(p0)
    slope[both] = np.log(p1[both] / p0[both]) / np.log(f1[both] / f0[both])
    law = both & (np.abs(slope + 1) > 1e-9)
    total[law] = p0[law] * f0[law] / (slope[law] + 1) * ((f1[law] / f0[law]) ** (slope[law] + 1) - 1)
    flat = both & ~law
    total[flat] = p0[flat] * f0[flat] * np.log(f1[flat] / f0[flat])
    return float(np.sum(total))


def band_rms(freq, density, low=None, high=None):
    """RMS of a one-sided density (unit/sqrt(Hz)) between low and high."""
    freq, density = _check(freq, density)
    low = freq[0] if low is None else low
    high = freq[-1] if high is None else high
    if low < freq[0] or high > freq[-1] or low >= high:
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return np.sqrt(_integrate(grid, power))


def jitter_estimate(freq, density, fs, slope):
    """Period jitter estimate: sqrt(2) times the noise on Cint from fs upward over the slope."""
    if fs <= 0 or slope <= 0:
        raise ValueError("fs and slope must be positive")
    return np.sqrt(2.0) * band_rms(freq, density, low=fs) / slope


def period_weight(freq, fs):
    """Weight on the voltage density for the variance of one full period."""
    return 16.0 * np.sin(np.pi * np.asarray(freq) / (2.0 * fs)) ** 4


def period_sigma(freq, density, fs, slope):
    """Sigma of the counted period: two half periods of opposite sign over the whole sweep."""
    freq, density = _check(freq, density)
    if fs <= 0 or slope <= 0:
        raise ValueError("fs and slope must be positive")
    return np.sqrt(_integrate(freq, density ** 2 * period_weight(freq, fs))) / slope


def ktc_rms(capacitance, temperature_c=27.0):
    """RMS noise voltage kT/C of a capacitor with any resistor across it."""
    return np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def realised_periods(time, current, rise, fall, current_up, current_down):
    """Period errors that a sampled noise current causes, one per pair of rising edges.

    Each period starts at a rising edge with the down ramp, which a positive
    current lengthens, and ends with the up ramp, which it shortens.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and match the current sample for sample")
    if current_up <= 0 or current_down <= 0:
        raise ValueError("both ramp currents must be positive")
    if rise.size < 2 or rise[0] < time[0] or rise[-1] > time[-1]:
        raise ValueError("two rising edges inside the current record are needed")

    # charge up to each edge, exact for a piecewise linear current
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    errors = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rising edges at {start:g} and {end:g} s")
        q_start, q_fall, q_end = np.interp([start, inside[0], end], time, charge)
        errors.append((q_fall - q_start) / current_down - (q_end - q_fall) / current_up)
    return np.array(errors)
