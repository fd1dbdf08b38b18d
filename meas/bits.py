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


@dataclass
class RawScore:
    scored: int
    errors: int
    skipped: int
    ones: int


def score_raw(time, sclk, fclk, raw, level, settle=20e-9, window=0.5e-9):
    """Score raw after every rising SCLK edge but the first against FCLK just before that edge."""
    time = np.asarray(time, dtype=float)
    slow = edges(time, sclk, level, rising=True)
    fast = np.sort(np.concatenate((edges(time, fclk, level, rising=True),
                                   edges(time, fclk, level, rising=False))))
    if fast.size == 0:
        raise WaveformError("fclk never crossed its threshold")

    # Keep the edges whose raw has settled before the record ends
    scored = slow[1:]
    scored = scored[scored + settle <= time[-1]]

    # Skip an edge with an FCLK crossing inside the window, where the flop may resolve either way
    crossings = np.searchsorted(fast, scored + window, "right") - np.searchsorted(fast, scored - window, "left")
    clear = scored[crossings == 0]

    # Compare FCLK before each edge with raw after it
    expected = np.interp(clear - window, time, fclk) >= level
    sampled = np.interp(clear + settle, time, raw) >= level
    if sampled.all() or not sampled.any():
        values = sorted({int(value) for value in sampled})
        raise WaveformError(f"raw took the values {values} on {clear.size} scored slow edges, both are needed "
                            "because a stuck raw can match a stuck fclk")
    return RawScore(int(clear.size), int(np.sum(expected != sampled)), int(scored.size - clear.size),
                    int(sampled.sum()))


def mean_over_periods(time, value, edge_times):
    """Mean of value between the first and last of edge_times."""
    if len(edge_times) < 2:
        raise WaveformError("two edges needed to average over whole periods")
    start, end = edge_times[0], edge_times[-1]
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))


class BitRecordError(ValueError):
    """A bit record that is truncated or garbled."""


RECORD_HEADER = "# davtrng raw bits "
RECORD_END = "# end"
RECORD_LINE = 64


def read_bit_record(path):
    """Bits of a record file: a count line, 64 bits a line, an end line."""
    lines = open(path, encoding="ascii", errors="replace").read().splitlines()
    if not lines or not lines[0].startswith(RECORD_HEADER):
        raise BitRecordError(f"{path}: no '{RECORD_HEADER.strip()} N' line at the top")
    try:
        count = int(lines[0][len(RECORD_HEADER):])
    except ValueError:
        raise BitRecordError(f"{path}: garbled count line '{lines[0]}'") from None
    if count <= 0:
        raise BitRecordError(f"{path}: count {count} is not positive")
    if len(lines) < 2 or lines[-1] != RECORD_END:
        raise BitRecordError(f"{path}: truncated, no '{RECORD_END}' line")

    data = lines[1:-1]
    for number, line in enumerate(data, start=2):
        if not line or set(line) - {"0", "1"}:
            raise BitRecordError(f"{path}: line {number} holds something other than 0 and 1")
        if len(line) > RECORD_LINE or (len(line) < RECORD_LINE and number != len(data) + 1):
            raise BitRecordError(f"{path}: line {number} holds {len(line)} bits, {RECORD_LINE} a line expected")
    text = "".join(data)
    if len(text) != count:
        raise BitRecordError(f"{path}: {len(text)} bits where the count line says {count}")
    return np.frombuffer(text.encode("ascii"), dtype=np.uint8) - ord("0")


def ones_fraction(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no bits")
    return float(np.mean(values))


def lag1(values):
    """Lag-1 autocorrelation coefficient of a bit sequence."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise ValueError("three bits at least are needed")
    centred = values - values.mean()
    power = float(np.dot(centred, centred))
    if power == 0:
        raise ValueError("the bits never change, so their autocorrelation is undefined")
    return float(np.dot(centred[:-1], centred[1:]) / power)
