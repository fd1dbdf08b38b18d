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



# Min-entropy estimates and SP 800-22 p-values

def pi_bits(count):
    """The first count bits of pi in binary, from Machin's formula in integer arithmetic."""
    guard = 32
    scale = 1 << (count + guard)

    def arctan_inverse(x):
        total, term, k, sign = 0, scale // x, 1, 1
        while term:
            total += sign * (term // k)
            term //= x * x
            k += 2
            sign = -sign
        return total

    pi = 16 * arctan_inverse(5) - 4 * arctan_inverse(239)
    return np.array([int(c) for c in bin(pi >> guard)[2:count + 2]], dtype=np.uint8)


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.uint8)


# The first 100 bits of pi, as SP 800-22 prints them for its examples
PI_100 = ("11001001000011111101101010100010001000010110100011"
          "00001000110100110001001100011001100010100010111000")


def test_pi_bits_match_the_printed_example():
    assert "".join(str(value) for value in pi_bits(100)) == PI_100


def test_block_frequency_known_answers():
    # SP 800-22 section 2.2.4 and 2.2.8
    assert bits.block_frequency_p(bits_of("0110011010"), 3) == pytest.approx(0.801252, abs=1e-6)
    assert bits.block_frequency_p(bits_of(PI_100), 10) == pytest.approx(0.706438, abs=1e-6)


def test_runs_known_answers():
    # SP 800-22 section 2.3.4 and 2.3.8
    assert bits.runs_p(bits_of("1001101011")) == pytest.approx(0.147232, abs=1e-6)
    assert bits.runs_p(bits_of(PI_100)) == pytest.approx(0.500798, abs=1e-6)


def test_runs_frequency_prerequisite_scores_zero():
    # The limit is 2 / sqrt(100) = 0.2 from a half for 100 bits
    assert bits.runs_p(bits_of("1" * 71 + "0" * 29)) == 0.0
    assert bits.runs_p(bits_of("0" * 71 + "1" * 29)) == 0.0
    assert bits.runs_p(bits_of("1" * 69 + "0" * 31)) > 0.0


def test_serial_known_answer():
    # SP 800-22 section 2.11.4: psi-squared 2.8, 1.2 and 0.4 for m = 3, 2 and 1
    first, second = bits.serial_p(bits_of("0011011101"), 3)
    assert first == pytest.approx(0.808792, abs=1e-6)
    assert second == pytest.approx(0.670320, abs=1e-6)


def test_serial_counts_patterns_with_wraparound():
    # 0101... has only the patterns 01 and 10 around its end, 00 and 11 never
    values = np.tile([0, 1], 512)
    first, second = bits.serial_p(values, 2)
    print(f"alternating bits: serial p-values {first:.3g} and {second:.3g}")
    assert first < 1e-100
    # a shifted copy of the same bits gives the same p-values
    assert bits.serial_p(np.roll(values, 1), 2) == pytest.approx((first, second))


def test_tests_pass_fair_bits_and_fail_planted_flaws():
    generator = np.random.default_rng(21)
    fair = (generator.random(RECORD_BITS) < 0.5).astype(np.uint8)
    for name, value in (("runs", bits.runs_p(fair)), ("block", bits.block_frequency_p(fair, 128)),
                        ("serial", min(bits.serial_p(fair, 3)))):
        print(f"fair bits: {name} p = {value:.3f}")
        assert value > 0.001

    # Sticky bits make long runs, and flipping bits make short ones
    assert bits.runs_p(markov_bits(0.47, RECORD_BITS, 8)) < 1e-6
    assert bits.runs_p(markov_bits(0.53, RECORD_BITS, 9)) < 1e-6
    assert min(bits.serial_p(markov_bits(0.47, RECORD_BITS, 8), 3)) < 1e-6

    # A ones share that moves between 0.45 and 0.55 every 128 bits keeps the mean at a half
    share = np.repeat(np.tile([0.45, 0.55], RECORD_BITS // 256), 128)
    drifting = (generator.random(RECORD_BITS) < share).astype(np.uint8)
    assert bits.ones_fraction(drifting) == pytest.approx(0.5, abs=0.005)
    assert bits.block_frequency_p(drifting, 128) < 1e-6


def test_mcv_entropy_known_answer():
    # 8 of 20 samples hold the value 1: p = 0.4 + 2.576 sqrt(0.4 * 0.6 / 19) = 0.689517
    samples = [0, 1, 1, 2, 0, 1, 2, 2, 0, 1, 0, 1, 1, 0, 2, 2, 1, 0, 2, 1]
    assert bits.mcv_entropy(samples) == pytest.approx(-np.log2(0.689517), abs=1e-5)
    assert bits.mcv_entropy(samples) == pytest.approx(0.5363, abs=1e-4)


def test_mcv_entropy_planted_bias_both_ways():
    generator = np.random.default_rng(13)
    for share in (0.75, 0.25):
        values = (generator.random(RECORD_BITS) < share).astype(np.uint8)
        estimate = bits.mcv_entropy(values)
        print(f"ones share {share}: MCV {estimate:.4f}")
        # the bound lies about 0.003 above the share, so the estimate sits just below -log2(0.75)
        assert estimate == pytest.approx(-np.log2(0.75 + 0.0031), abs=0.004)
    assert bits.mcv_entropy(np.zeros(100, dtype=np.uint8)) == 0.0


def test_markov_entropy_hand_case():
    # 0001101110 (L = 10): P0 = P1 = 0.5. Of the four pairs leaving 0, two stay
    # (P00 = 0.5), and of the five leaving 1, three stay (P11 = 0.6), so the
    # all-ones sequence is the most likely: 0.5 * 0.6^127
    values = bits_of("0001101110")
    initial, transition = bits.markov_chain(values)
    assert initial == pytest.approx([0.5, 0.5])
    assert transition == pytest.approx(np.array([[0.5, 0.5], [0.4, 0.6]]))
    expected = -(np.log2(0.5) + 127 * np.log2(0.6)) / 128
    assert bits.markov_entropy(values) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.7390, abs=1e-4)


def most_likely_log2(initial, transition, length=128):
    """log2 of the most likely sequence, by dynamic programming over every sequence."""
    best = np.log2(initial)
    step = np.log2(transition)
    for _ in range(length - 1):
        best = np.max(best[:, None] + step, axis=0)
    return float(best.max())


@pytest.mark.parametrize("initial, transition", [
    ([0.5, 0.5], [[0.9, 0.1], [0.2, 0.8]]),
    ([0.3, 0.7], [[0.2, 0.8], [0.7, 0.3]]),
    ([0.6, 0.4], [[0.45, 0.55], [0.45, 0.55]]),
    ([0.9, 0.1], [[0.3, 0.7], [0.1, 0.9]]),
    ([0.2, 0.8], [[0.6, 0.4], [0.3, 0.7]]),
])
def test_markov_table_against_every_sequence(initial, transition):
    table = bits.markov_sequence_log2(np.array(initial), np.array(transition))
    print(f"chain {initial} {transition}: table {table:.6f}")
    assert table == pytest.approx(most_likely_log2(np.array(initial), np.array(transition)), abs=1e-9)


def test_markov_entropy_against_the_reference_tool():
    # NIST's reference tool for SP 800-90B, on 8,000,000 bits of its own
    # test file, prints these probabilities and a min-entropy of 0.99943930316686191
    initial = np.array([0.499830875, 0.500169125])
    transition = np.array([[0.49985620132414821, 0.50014379867585179],
                           [0.49980544080964612, 0.50019455919035383]])
    assert -bits.markov_sequence_log2(initial, transition) / 128 == pytest.approx(0.99943930316686191, abs=1e-12)


def test_markov_entropy_planted_correlation():
    for flip in (0.2, 0.8):
        estimate = bits.markov_entropy(markov_bits(flip, RECORD_BITS, 17))
        # the likeliest sequence stays (0.2) or alternates (0.8), 127 steps at 0.8
        expected = -(np.log2(0.5) + 127 * np.log2(0.8)) / 128
        print(f"flip {flip}: Markov {estimate:.4f}, {expected:.4f} expected")
        assert estimate == pytest.approx(expected, abs=0.01)
    fair = markov_bits(0.5, RECORD_BITS, 19)
    assert bits.markov_entropy(fair) > 0.98
    assert bits.markov_entropy(fair) <= 1.0


def test_estimates_and_tests_refuse_bad_input():
    for function in (bits.markov_entropy, bits.runs_p, lambda values: bits.block_frequency_p(values, 4),
                     lambda values: bits.serial_p(values, 2)):
        with pytest.raises(ValueError):
            function(np.array([0, 1, 2, 1, 0, 1, 0, 1]))
        with pytest.raises(ValueError):
            function(np.array([1]))
    with pytest.raises(ValueError, match="never leave"):
        bits.markov_entropy(np.ones(50, dtype=np.uint8))
    with pytest.raises(ValueError, match="no block"):
        bits.block_frequency_p(np.ones(50, dtype=np.uint8), 128)


def test_output_record_kind(tmp_path):
    values = markov_bits(0.5, 256, 6)
    path = write_record(tmp_path / "raw.txt", values)
    with pytest.raises(bits.BitRecordError, match="output bits"):
        bits.read_bit_record(path, "output")
    path.write_text(path.read_text().replace("raw bits", "output bits", 1))
    assert np.array_equal(bits.read_bit_record(path, "output"), values)
