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


# Bit records and their statistics

RECORD_BITS = 2 ** 17


def write_record(path, values, count=None, end=True):
    text = "".join(str(value) for value in values)
    lines = [f"# davtrng raw bits {len(values) if count is None else count}"]
    lines += [text[start:start + 64] for start in range(0, len(text), 64)]
    if end:
        lines.append("# end")
    path.write_text("\n".join(lines) + "\n")
    return path


def markov_bits(flip, count, seed):
    """Bits that change from one to the next with probability flip, so lag-1 correlation is 1 - 2 flip."""
    generator = np.random.default_rng(seed)
    changes = generator.random(count) < flip
    return (np.cumsum(changes) % 2).astype(np.uint8)


def test_record_round_trip(tmp_path):
    values = markov_bits(0.5, 1000, 1)
    read = bits.read_bit_record(write_record(tmp_path / "bits.txt", values))
    assert np.array_equal(read, values)


def test_planted_ones_bias_both_ways(tmp_path):
    generator = np.random.default_rng(7)
    for share in (0.53, 0.47):
        values = (generator.random(RECORD_BITS) < share).astype(np.uint8)
        read = bits.read_bit_record(write_record(tmp_path / "bits.txt", values))
        fraction = bits.ones_fraction(read)
        print(f"planted {share}: ones fraction {fraction:.4f}")
        assert fraction == pytest.approx(share, abs=0.005)
    assert bits.ones_fraction([1, 1, 0, 1, 0]) == pytest.approx(0.6)


def test_planted_lag1_correlation_both_signs(tmp_path):
    for flip, expected in ((0.45, 0.1), (0.55, -0.1)):
        read = bits.read_bit_record(write_record(tmp_path / "bits.txt", markov_bits(flip, RECORD_BITS, 3)))
        measured = bits.lag1(read)
        print(f"flip {flip}: lag-1 {measured:+.4f}")
        assert measured == pytest.approx(expected, abs=0.01)
    assert bits.lag1([0, 1] * 500) == pytest.approx(-1.0, abs=2e-3)
    assert abs(bits.lag1(markov_bits(0.5, RECORD_BITS, 5))) < 0.01


def test_truncated_record_fails(tmp_path):
    values = markov_bits(0.5, 256, 2)
    with pytest.raises(bits.BitRecordError, match="truncated"):
        bits.read_bit_record(write_record(tmp_path / "cut.txt", values, end=False))
    with pytest.raises(bits.BitRecordError, match="count"):
        bits.read_bit_record(write_record(tmp_path / "short.txt", values[:200], count=256))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(bits.BitRecordError):
        bits.read_bit_record(tmp_path / "empty.txt")


def test_garbled_line_fails(tmp_path):
    path = write_record(tmp_path / "bits.txt", markov_bits(0.5, 256, 4))
    lines = path.read_text().splitlines()
    lines[2] = lines[2][:10] + "2" + lines[2][11:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bits.BitRecordError, match="other than 0 and 1"):
        bits.read_bit_record(path)

    # a short line inside the record shifts every bit after it
    lines = write_record(tmp_path / "bits.txt", markov_bits(0.5, 256, 4)).read_text().splitlines()
    lines[2] = lines[2][:-1]
    lines[3] = lines[3] + "0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bits.BitRecordError, match="bits, 64 a line"):
        bits.read_bit_record(path)


# Sampler output against FCLK

FAST = 37.3e-9
RAMP = 50e-12
CLOCK_TO_OUTPUT = 0.3e-9
SAMPLE_PHASES = (0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8, 0.9)


def pwl(toggles, end, initial=0.0):
    """Breakpoints of a 0 to 1.8 V signal that toggles at the given times."""
    times, values = [0.0], [1.8 * initial]
    level = initial
    for when in toggles:
        times += [when - RAMP / 2, when + RAMP / 2]
        values += [1.8 * level, 1.8 * (1 - level)]
        level = 1 - level
    times.append(end)
    values.append(1.8 * level)
    return np.array(times), np.array(values)


def fclk_level(when):
    """FCLK is high in the first half of every period of FAST from time 0."""
    return float((when / FAST) % 1.0 < 0.5)


def sampler_trace(phases, falling=False, stuck=None, overrides=None):
    """SCLK with its rising edges at the given FCLK phases, FCLK, and raw from a model sampler."""
    rising = np.array([(27 * (index + 1) + phase) * FAST for index, phase in enumerate(phases)])
    # Keep SCLK high for 13.25 FCLK periods, so a falling edge sits a quarter period after the rising one
    falling_edges = rising + 13.25 * FAST
    end = rising[-1] + 27 * FAST

    # Let raw take FCLK at the chosen SCLK edge, or a forced value
    raw_toggles, level = [], 0.0
    for index, (rise, fall) in enumerate(zip(rising, falling_edges)):
        when = fall if falling else rise
        value = fclk_level(when) if stuck is None else stuck
        if overrides and index in overrides:
            value = overrides[index]
        if value != level:
            raw_toggles.append(when + CLOCK_TO_OUTPUT)
            level = value

    sclk = pwl(np.sort(np.concatenate((rising, falling_edges))), end)
    fclk = pwl(np.arange(1, int(2 * end / FAST)) * FAST / 2, end, initial=1.0)
    raw = pwl(raw_toggles, end)
    time = np.unique(np.concatenate((sclk[0], fclk[0], raw[0], np.linspace(0, end, 2001))))
    return (time, np.interp(time, *sclk), np.interp(time, *fclk), np.interp(time, *raw)), rising


def random_phases(count=25, seed=11):
    return list(np.random.default_rng(seed).choice(SAMPLE_PHASES, count))


def test_correct_sampler_scores_every_edge():
    phases = random_phases()
    trace, rising = sampler_trace(phases)
    score = bits.score_raw(*trace, level=0.9)
    ones = sum(1 for phase in phases[1:] if phase < 0.5)
    print(f"correct sampler: {score}")
    assert (score.scored, score.errors, score.skipped, score.ones) == (len(phases) - 1, 0, 0, ones)


def test_falling_edge_sampler_fails():
    phases = random_phases()
    trace, rising = sampler_trace(phases, falling=True)
    score = bits.score_raw(*trace, level=0.9)
    # Expect raw after each rising edge to hold FCLK from the falling edge before it
    expected = sum(1 for before, phase in zip(phases[:-1], phases[1:])
                   if fclk_level(phase * FAST) != fclk_level((before + 0.25) * FAST))
    print(f"falling-edge sampler: {score.errors} errors of {score.scored}, {expected} expected")
    assert expected >= 8
    assert score.errors == expected


def test_inverted_fclk_fails_every_edge():
    phases = random_phases()
    (time, sclk, fclk, raw), rising = sampler_trace(phases)
    score = bits.score_raw(time, sclk, 1.8 - fclk, raw, level=0.9)
    print(f"inverted fclk: {score.errors} errors of {score.scored}")
    assert score.scored == len(phases) - 1
    assert score.errors == score.scored


@pytest.mark.parametrize("value", [0.0, 1.0])
def test_stuck_raw_fails(value):
    trace, rising = sampler_trace(random_phases(), stuck=value)
    with pytest.raises(wave.WaveformError, match="both"):
        bits.score_raw(*trace, level=0.9)


def test_edges_inside_window_skipped():
    # Put edge 3 0.3 ns after an FCLK rise and edge 5 0.3 ns before an FCLK fall,
    # each with raw resolved the other way, and edge 7 0.7 ns after a rise, which is scored
    phases = random_phases(12)
    phases[3] = 0.3e-9 / FAST
    phases[5] = 0.5 - 0.3e-9 / FAST
    phases[7] = 0.7e-9 / FAST
    trace, rising = sampler_trace(phases, overrides={3: 0.0, 5: 0.0})
    score = bits.score_raw(*trace, level=0.9)
    print(f"metastable edges: {score}")
    assert (score.scored, score.skipped, score.errors) == (len(phases) - 3, 2, 0)

    # Score the same edge when the window is narrower than its distance from the crossing
    narrow = bits.score_raw(*trace, level=0.9, window=0.2e-9)
    assert (narrow.skipped, narrow.errors) == (0, 2)


def test_last_edge_before_raw_settles_not_scored():
    phases = random_phases(10)
    (time, sclk, fclk, raw), rising = sampler_trace(phases)
    keep = time <= rising[-1] + 10e-9
    score = bits.score_raw(time[keep], sclk[keep], fclk[keep], raw[keep], level=0.9)
    assert score.scored == len(phases) - 2


def test_missing_fclk_fails():
    (time, sclk, fclk, raw), rising = sampler_trace(random_phases())
    with pytest.raises(wave.WaveformError):
        bits.score_raw(time, sclk, np.zeros_like(fclk), raw, level=0.9)
    with pytest.raises(wave.WaveformError):
        bits.score_raw(time, sclk, fclk[:100], raw, level=0.9)
    with pytest.raises(wave.WaveformError):
        bits.score_raw(time, sclk, np.array([]), raw, level=0.9)
