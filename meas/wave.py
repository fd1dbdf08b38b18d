"""Edges, duty cycle and frequency of sampled waveforms"""

import numpy as np


class WaveformError(ValueError):
    """A waveform with too few edges to measure."""


def edges(time, signal, level, rising=True):
    """Crossing times of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal must be 1-D arrays of one length")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, skip=0, periods=None):
    """Mean frequency from rising edges, after skipping the first edges."""
    rise = edges(time, signal, level, rising=True)[skip:]
    if periods is not None:
        rise = rise[:periods + 1]
    if rise.size < 2:
        raise WaveformError(f"{rise.size} rising edges after skipping {skip}, two needed")
    return (rise.size - 1) / (rise[-1] - rise[0])


def window_rises(time, signal, level, start, stop, least=2):
    """Rising edges between start and stop, at least least of them."""
    rise = edges(time, signal, level, rising=True)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < least:
        raise WaveformError(f"{rise.size} rising edges between {start * 1e6:.4f} and {stop * 1e6:.4f} us, "
                            f"{least} needed")
    return rise


def window_frequency(time, signal, level, start, stop, least=2):
    """Mean frequency over the whole periods between start and stop."""
    rise = window_rises(time, signal, level, start, stop, least)
    return (rise.size - 1) / (rise[-1] - rise[0])


def duty(time, signal, level, skip=0, periods=None):
    """Mean high time over whole periods, rising edge to rising edge."""
    rise = edges(time, signal, level, rising=True)[skip:]
    fall = edges(time, signal, level, rising=False)
    if periods is not None:
        rise = rise[:periods + 1]
    if rise.size < 2:
        raise WaveformError(f"{rise.size} rising edges after skipping {skip}, two needed")
    high = 0.0
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise WaveformError(f"{inside.size} falling edges between rising edges at {start:g} and {end:g}")
        high += inside[0] - start
    return high / (rise[-1] - rise[0])
