# Model bench helpers

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import bits

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.py"
CASE = ROOT / "tests" / "cases" / "model_timing.params"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

INTERFACE = ["vth_high", "vth_low", "delay_high", "delay_low", "slope_up", "slope_down", "vstart", "period_sigma"]


def test_falling_codes_found_both_ways():
    periods = [1 / (8e6 + 0.85e6 * code) for code in range(32)]
    assert model.falling_codes(periods) == []
    periods[8], periods[7] = periods[7], periods[8]
    print(f"codes that fall: {model.falling_codes(periods)}")
    assert model.falling_codes(periods) == [8]
    periods = periods[::-1]
    assert len(model.falling_codes(periods)) == 30
    # an equal pair does not rise strictly
    assert model.falling_codes([2e-8, 2e-8, 1e-8]) == [1]


def test_parameter_file_holds_every_name(tmp_path):
    params = {name: 1.0 for name in INTERFACE}
    params.update({f"fclk_period_{code}": 1e-7 for code in range(32)})
    params.update({f"fclk_duty_{code}": 0.5 for code in range(32)})
    path = tmp_path / "model.params"
    model.write_parameters(path, params, "test set")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[-1] == model.PARAMETERS_END
    read = {}
    for line in lines[1:-1]:
        name, value = line.split()
        read[name] = float(value)
    assert read == params
    assert len(read) == len(INTERFACE) + 64


def test_trim_bits_are_binary_weighted():
    assert model.bit_values(0) == [0, 0, 0, 0, 0]
    assert model.bit_values(1) == [1, 0, 0, 0, 0]
    assert model.bit_values(16) == [0, 0, 0, 0, 1]
    assert sum(value << bit for bit, value in enumerate(model.bit_values(22))) == 22


def test_every_fclk_run_is_stopped_by_its_own_count(tmp_path):
    lines = model.fast_control(tmp_path, "corner", 1.8, None)
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 32
    for index in runs:
        assert lines[index - 3:index] == ["delete all", "save v(fclk) v(done)", "stop when v(done) > 0.5"]
    assert not any(line.startswith("destroy") for line in lines)


def test_drift_conditions_move_temperature_and_supply(tmp_path):
    lines = model.slow_control(tmp_path, "hot", 1.98, 125.0)
    assert "option temp=125" in lines
    assert "alter vdd dc = 1.98" in lines
    assert not any(line.startswith("option temp") for line in model.slow_control(tmp_path, "corner", 1.8, None))


@pytest.fixture(scope="module")
def model_work(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    print("compiling the model testbench")
    model.compile_model(work)
    return work


def test_every_case_file_ends_with_the_end_line():
    cases = sorted((ROOT / "tests" / "cases").glob("*.params"))
    assert cases
    for path in cases:
        assert path.read_text().splitlines()[-1] == model.PARAMETERS_END, path.name


def test_whole_case_file_runs(model_work):
    figures, records = model.run_model(model_work, "whole", CASE, 64, collapse=True)
    print(f"whole case: {figures}")
    assert figures["bits_recorded"] == 128
    assert figures["output_bits_recorded"] == 64
    raw, output = model.read_records(figures, records, 64, "whole")
    assert np.array_equal(raw[0::2] ^ raw[1::2], output)

    # The start-up test of 1024 raw bits lies between the end of calibration and ready
    period_us = figures["period_mean_ns"] * 1e-3
    assert figures["ready_us"] - figures["calibrated_us"] == pytest.approx(1025 * period_us, rel=0.02)

    # A collapse to a tenth of the noise raises the noise alarm within two tracking windows
    assert 0 < figures["collapse_alarm_periods"] <= 518
    assert int(figures["collapse_first_cause"]) & 4


def test_short_or_unfolded_record_fails(model_work):
    figures, records = model.run_model(model_work, "folded", CASE, 64)
    model.read_records(figures, records, 64, "folded")
    with pytest.raises(model.BenchError, match="128 raw bits, 256 asked for"):
        model.read_records(figures, records, 128, "folded")

    # Flip one output bit, so that it no longer equals the XOR of its raw pair
    lines = records[1].read_text().splitlines()
    lines[1] = ("1" if lines[1][5] == "0" else "0").join((lines[1][:5], lines[1][6:]))
    records[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(model.BenchError, match="1 bits unequal to the XOR of their raw pair, the first at output bit 5"):
        model.read_records(figures, records, 64, "folded")

    # Cut the output record short
    records[1].write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(bits.BitRecordError):
        model.read_records(figures, records, 64, "folded")


def test_bit_figures_name_every_figure():
    values = np.random.default_rng(3).integers(0, 2, 4096)
    figures = model.bit_figures(values, "xor2_")
    assert sorted(figures) == sorted(f"xor2_{name}" for name in (
        "ones_fraction", "lag1_abs", "mcv_entropy", "markov_entropy", "runs_p", "block_frequency_p", "serial_p"))
    assert all(np.isfinite(value) for value in figures.values())


def test_cut_parameter_file_fails_the_model_run(model_work):
    text = CASE.read_text()
    assert text.endswith("\nend\n")
    body = text[:-len("end\n")]
    cuts = {
        # every name present, end line lost
        "no_end": body,
        # last value cut from 0.5 to 0.
        "cut_value": body[:-2],
    }
    for name, cut in cuts.items():
        path = model_work / f"{name}.params"
        path.write_text(cut)
        print(f"running the model on {path.name}")
        with pytest.raises(model.BenchError, match="no end line"):
            model.run_model(model_work, name, path, 64)


def test_values_after_the_end_line_fail_the_model_run(model_work):
    path = model_work / "after_end.params"
    path.write_text(CASE.read_text() + "vth_high 1.2\n")
    with pytest.raises(model.BenchError, match="follows the end line"):
        model.run_model(model_work, "after_end", path, 64)
