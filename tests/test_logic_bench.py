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


def test_passing_summary_gives_zero_counts():
    output = "calibration, slow parameter set\n" + summary(189, 0, 0) + "$finish called at 47719713079739 (1fs)\n"
    assert logic.parse_summary(NAME, output, 0) == (0, 0)


def test_failures_and_unknown_outputs_keep_their_places():
    output = summary(189, 7, 2) + f"FATAL: {NAME}: 9 failed checks\n"
    assert logic.parse_summary(NAME, output, 1) == (7, 2)
    output = summary(189, 2, 7) + f"FATAL: {NAME}: 9 failed checks\n"
    assert logic.parse_summary(NAME, output, 1) == (2, 7)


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
