# Model bench helpers

import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model.py"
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
    read = {}
    for line in lines[1:]:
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
