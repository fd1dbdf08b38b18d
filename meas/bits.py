"""Strobed bits against the sampler"""

from dataclasses import dataclass, field

import numpy as np
from scipy import special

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


RECORD_KINDS = ("raw", "output")
RECORD_END = "# end"
RECORD_LINE = 64


def read_bit_record(path, kind="raw"):
    """Bits of a record file of raw or output bits: a count line, 64 bits a line, an end line."""
    if kind not in RECORD_KINDS:
        raise ValueError(f"no record of {kind} bits")
    header = f"# davtrng {kind} bits "
    lines = open(path, encoding="ascii", errors="replace").read().splitlines()
    if not lines or not lines[0].startswith(header):
        raise BitRecordError(f"{path}: no '{header.strip()} N' line at the top")
    try:
        count = int(lines[0][len(header):])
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


# Min-entropy estimates of NIST SP 800-90B, section 6.3

def _symbols(values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("two samples at least are needed")
    return values


def _binary(values):
    values = _symbols(values)
    if not np.isin(values, (0, 1)).all():
        raise ValueError("the bits hold values other than 0 and 1")
    return values.astype(np.int64)


def mcv_entropy(values):
    """Most common value estimate (section 6.3.1), in bits per sample."""
    values = _symbols(values)
    _, counts = np.unique(values, return_counts=True)
    size = values.size
    share = counts.max() / size
    upper = min(1.0, share + 2.576 * np.sqrt(share * (1 - share) / (size - 1)))
    return float(-np.log2(upper))


MARKOV_LENGTH = 128


def markov_chain(values):
    """Initial and transition probabilities of a bit sequence (section 6.3.3, steps 1 and 2)."""
    values = _binary(values)
    initial_zero = float(np.mean(values == 0))
    pairs = np.bincount(2 * values[:-1] + values[1:], minlength=4).reshape(2, 2)
    leaving = pairs.sum(axis=1)
    if (leaving == 0).any():
        raise ValueError("the bits never leave one of the values, so a transition probability is undefined")
    return np.array([initial_zero, 1 - initial_zero]), pairs / leaving[:, None]


def markov_sequence_log2(initial, transition, length=MARKOV_LENGTH):
    """log2 of the probability of the most likely bit sequence of the given length (section 6.3.3, step 3)."""
    with np.errstate(divide="ignore"):
        start = np.log2(np.asarray(initial, dtype=float))
        step = np.log2(np.asarray(transition, dtype=float))
    half = length // 2
    candidates = (
        start[0] + (length - 1) * step[0, 0],
        start[0] + half * step[0, 1] + (length - 1 - half) * step[1, 0],
        start[0] + step[0, 1] + (length - 2) * step[1, 1],
        start[1] + step[1, 0] + (length - 2) * step[0, 0],
        start[1] + half * step[1, 0] + (length - 1 - half) * step[0, 1],
        start[1] + (length - 1) * step[1, 1],
    )
    return float(max(candidates))


def markov_entropy(values):
    """Markov estimate for bits (section 6.3.3), in bits per bit, over 128-bit sequences."""
    initial, transition = markov_chain(values)
    return min(-markov_sequence_log2(initial, transition) / MARKOV_LENGTH, 1.0)


# Statistical tests of NIST SP 800-22, as p-values

def block_frequency_p(values, block=128):
    """Frequency test within a block (section 2.2), leftover bits dropped."""
    values = _binary(values)
    blocks = values.size // block
    if blocks == 0:
        raise ValueError(f"{values.size} bits fill no block of {block}")
    shares = values[:blocks * block].reshape(blocks, block).mean(axis=1)
    chi_square = 4 * block * np.sum((shares - 0.5) ** 2)
    return float(special.gammaincc(blocks / 2, chi_square / 2))


def runs_p(values):
    """Runs test (section 2.3). A sequence that fails the frequency prerequisite scores 0."""
    values = _binary(values)
    size = values.size
    share = values.mean()
    if abs(share - 0.5) >= 2 / np.sqrt(size):
        return 0.0
    runs = 1 + np.count_nonzero(values[1:] != values[:-1])
    spread = share * (1 - share)
    return float(special.erfc(abs(runs - 2 * size * spread) / (2 * np.sqrt(2 * size) * spread)))


def _psi_square(values, length):
    if length <= 0:
        return 0.0
    size = values.size
    wrapped = np.concatenate((values, values[:length - 1]))
    patterns = np.zeros(size, dtype=np.int64)
    for offset in range(length):
        patterns = (patterns << 1) | wrapped[offset:offset + size]
    counts = np.bincount(patterns, minlength=2 ** length).astype(float)
    return float(2 ** length / size * np.dot(counts, counts) - size)


def serial_p(values, length):
    """Serial test (section 2.11) with overlapping patterns of the given length: both p-values."""
    values = _binary(values)
    if length < 2 or length > values.size:
        raise ValueError(f"pattern length {length} does not suit {values.size} bits")
    psi = [_psi_square(values, length - shift) for shift in range(3)]
    first = psi[0] - psi[1]
    second = psi[0] - 2 * psi[1] + psi[2]
    return (float(special.gammaincc(2 ** (length - 2), first / 2)),
            float(special.gammaincc(2 ** (length - 3), second / 2)))
