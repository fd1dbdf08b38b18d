# Logic bench summary parsing

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NAME = "davtrng_logic_tb"


def summary(checks, failures, unknown):
    return f"{NAME}: checks = {checks} failures = {failures} unknown_outputs = {unknown}\n"


def counts(values):
    return values["failures"], values["unknown_outputs"]


def test_passing_summary_gives_zero_counts():
    output = "calibration, slow parameter set\n" + summary(189, 0, 0) + "$finish called at 47719713079739 (1fs)\n"
    assert counts(logic.parse_summary(NAME, output, 0)) == (0, 0)


def test_failures_and_unknown_outputs_keep_their_places():
    output = summary(189, 7, 2) + f"FATAL: {NAME}: 9 failed checks\n"
    assert counts(logic.parse_summary(NAME, output, 1)) == (7, 2)
    output = summary(189, 2, 7) + f"FATAL: {NAME}: 9 failed checks\n"
    assert counts(logic.parse_summary(NAME, output, 1)) == (2, 7)


def test_extra_count_is_read_and_required():
    name = "davtrng_healthy_tb"
    line = f"{name}: checks = 3 failures = 0 unknown_outputs = 0 alarms = 2\n"
    assert logic.parse_summary(name, line, 0, ("alarms",))["alarms"] == 2
    with pytest.raises(logic.BenchError):
        logic.parse_summary(name, f"{name}: checks = 3 failures = 0 unknown_outputs = 0\n", 0, ("alarms",))
    with pytest.raises(logic.BenchError):
        logic.parse_summary(name, f"{name}: checks = 3 failures = 0 unknown_outputs = 0 alarms =\n", 0, ("alarms",))


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, "calibration, slow parameter set\n", 0)


def test_garbled_or_truncated_summary_fails():
    for text in (f"{NAME}: checks = 189 failures = x unknown_outputs = 0\n",
                 f"{NAME}: checks = 189 failures = 0\n",
                 f"{NAME}: checks = 189 failures = 0 unknown_outputs =\n",
                 "davtrng_ctrl_tb: checks = 189 failures = 0 unknown_outputs = 0\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_summary(NAME, text, 0)


def test_two_summaries_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, summary(10, 0, 0) + summary(10, 0, 0), 0)


def test_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, summary(0, 0, 0), 0)


def test_error_line_fails_even_with_a_summary():
    output = "logic: error: time-out after 20000 slow periods\n" + summary(50, 0, 0)
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, output, 0)


def test_crash_after_a_clean_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, summary(189, 0, 0), 1)


def test_stop_line_must_match_the_counts():
    output = summary(189, 3, 0) + f"FATAL: {NAME}: 4 failed checks\n"
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, output, 1)
    with pytest.raises(logic.BenchError):
        logic.parse_summary(NAME, summary(189, 3, 0), 1)


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError):
        logic.main()


def test_figures_add_up_by_group():
    figures = dict.fromkeys(logic.FIGURES, 0)
    logic.add_figures(figures, {"checks": 9, "failures": 1, "unknown_outputs": 2}, None)
    logic.add_figures(figures, {"checks": 9, "failures": 3, "unknown_outputs": 0}, "health_failures")
    logic.add_figures(figures, {"checks": 9, "failures": 4, "unknown_outputs": 1, "alarms": 5}, "health_failures")
    logic.add_figures(figures, {"checks": 9, "failures": 6, "unknown_outputs": 0}, "xor_failures")
    logic.add_figures(figures, {"checks": 9, "failures": 2, "unknown_outputs": 0}, "model_failures")
    assert figures == {"failures": 16, "unknown_outputs": 3, "health_failures": 7, "xor_failures": 6,
                       "healthy_alarms": 5, "model_failures": 2}


def test_every_group_is_a_figure():
    for name, sources, plusargs, group, extra in logic.BENCHES:
        assert group is None or group in logic.FIGURES, name
        for source in sources:
            assert (logic.ROOT / source).is_file(), source


def fake_bench(tmp_path, monkeypatch, outputs):
    """Run main() with each testbench's output replaced by outputs[name]"""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(command, work, log_path):
        if command[0] == "iverilog":
            Path(command[command.index("-o") + 1]).write_text("")
            return 0, ""
        name = Path(command[2]).stem
        return outputs[name]

    monkeypatch.setattr(logic, "run", run)


def clean_outputs():
    outputs = {}
    for name, sources, plusargs, group, extra in logic.BENCHES:
        fields = "".join(f" {field} = 0" for field in extra)
        outputs[name] = (0, f"{name}: checks = 5 failures = 0 unknown_outputs = 0{fields}\n")
    return outputs


def test_clean_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, clean_outputs())
    logic.main()
    printed = capsys.readouterr().out
    for figure in logic.FIGURES:
        assert f"\n{figure} = 0\n" in "\n" + printed


def test_one_silent_or_timed_out_testbench_fails_the_run(tmp_path, monkeypatch, capsys):
    for output in ((0, "mode 0: every output the XOR of 1 raw bits\n"),
                   (1, "logic: error: time-out after 400000 FCLK cycles\n")):
        outputs = clean_outputs()
        outputs["davtrng_xor_tb"] = output
        fake_bench(tmp_path, monkeypatch, outputs)
        with pytest.raises(logic.BenchError):
            logic.main()
        assert "failures =" not in capsys.readouterr().out
