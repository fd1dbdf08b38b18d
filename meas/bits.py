"""Strobed bits against the sampler"""

from dataclasses import dataclass, field

import numpy as np

from .wave import WaveformError, edges


@dataclass
class BitCheck:
    slow_edges: int
    good: int
    early_strobes: int
    ready_time: float
    bits: list = field(default_factory=list)

    @property
    def ok_ratio(self):
        return self.good / self.slow_edges


def _level_at(time, signal, when, level):
    return bool(np.interp(when, time, signal) >= level)


def check_bits(time, sclk, raw, strobe, bit, ready, level, settle=20e-9):
    """Score every slow edge after ready: one strobe, carrying the sampler's bit."""
    time = np.asarray(time, dtype=float)
    ready_rise = edges(time, ready, level, rising=True)
    if ready_rise.size == 0:
        raise WaveformError("ready never rose")
    ready_time = ready_rise[0]
    if np.any(edges(time, ready, level, rising=False) > ready_time):
        raise WaveformError("ready fell after it rose")

    slow = edges(time, sclk, level, rising=True)
    _check_sampler(time, slow, raw, level, settle)
    strobe_rise = edges(time, strobe, level, rising=True)
    strobe_fall = edges(time, strobe, level, rising=False)
    early = int(np.sum(strobe_rise < ready_time))

    # Score each whole slow period after ready
    after = slow[slow > ready_time]
    if after.size < 2:
        raise WaveformError(f"{after.size} slow edges after ready, two needed")
    good = 0
    bits = []
    for start, end in zip(after[:-1], after[1:]):
        sampled = _level_at(time, raw, start + settle, level)
        pulses = strobe_rise[(strobe_rise > start) & (strobe_rise < end)]
        if pulses.size != 1:
            continue
        closing = strobe_fall[strobe_fall > pulses[0]]
        if closing.size == 0:
            continue
        carried = _level_at(time, bit, 0.5 * (pulses[0] + closing[0]), level)
        bits.append(int(carried))
        good += carried == sampled
    return BitCheck(after.size - 1, good, early, ready_time, bits)


def _check_sampler(time, slow, raw, level, settle):
    """Raise if raw moved later than settle after the last slow edge."""
    if slow.size == 0:
        return
    moves = np.sort(np.concatenate((edges(time, raw, level, rising=True),
                                    edges(time, raw, level, rising=False))))
    for when in moves[moves > slow[0]]:
        # Allow 1 ns for the clock and output crossings that share a step
        last = slow[slow <= when + 1e-9].max()
        if when - last > settle:
            raise WaveformError(f"raw changed {(when - last) * 1e9:.1f} ns after the slow edge at "
                                f"{last * 1e6:.4f} us, so the sampler lost its state")


def mean_over_periods(time, value, edge_times):
    """Mean of value between the first and last of edge_times."""
    if len(edge_times) < 2:
        raise WaveformError("two edges needed to average over whole periods")
    start, end = edge_times[0], edge_times[-1]
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))
