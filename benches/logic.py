#!/usr/bin/env python3
"""Self-checking testbenches of the logic and the model in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LOGIC = ("rtl/davtrng_ctrl.sv", "rtl/davtrng_health.sv", "rtl/davtrng_xor.sv", "rtl/davtrng_logic.sv")
CASES = (f"+cases={ROOT / 'tests' / 'cases'}",)

# Each testbench with its sources, plusargs, the figure that counts its failed
# checks besides failures, and the extra counts of its summary line. The
# control testbench keeps the SCLK sweep, the bypass changes and the reset
# test on synthetic clocks, the logic and health testbenches run the logic
# around the model, the healthy-source testbench drives the health tests alone
# with synthetic takes, the decorrelator testbench runs the logic in bypass on
# synthetic clocks, and the model testbench compares the real-number model
# with its own equations.
BENCHES = (
    ("davtrng_ctrl_tb", LOGIC + ("rtl/tb/davtrng_ctrl_tb.sv",), (), None, ()),
    ("davtrng_logic_tb", LOGIC + ("model/davtrng_macro.sv", "rtl/tb/davtrng_logic_tb.sv"), CASES, None, ()),
    ("davtrng_health_tb", LOGIC + ("model/davtrng_macro.sv", "rtl/tb/davtrng_health_tb.sv"), CASES,
     "health_failures", ()),
    ("davtrng_healthy_tb", ("rtl/davtrng_health.sv", "rtl/tb/davtrng_healthy_tb.sv"), (), "health_failures",
     ("alarms",)),
    ("davtrng_xor_tb", LOGIC + ("rtl/tb/davtrng_xor_tb.sv",), (), "xor_failures", ()),
    ("davtrng_macro_tb", ("model/davtrng_macro.sv", "model/tb/davtrng_macro_tb.sv"), CASES, "model_failures", ()),
)

FIGURES = ("failures", "unknown_outputs", "health_failures", "xor_failures", "healthy_alarms", "model_failures")

ERROR_LINE = re.compile(r"^\s*(logic|model): error:", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def parse_summary(name, output, returncode, extra=()):
    """Counts from one testbench's own summary line, by name.

    The line holds checks, failures and unknown_outputs, then the extra
    counts in their order. The testbench stops with $fatal after its summary
    when a check failed, so a non-zero exit is taken only with a summary that
    counts failures and the matching stop line. Anything else is an error,
    never a zero.
    """
    error = ERROR_LINE.search(output)
    if error:
        line = output[error.start():].splitlines()[0].strip()
        raise BenchError(f"{name} stopped: {line}")

    fields = ("checks", "failures", "unknown_outputs") + tuple(extra)
    counts = " ".join(rf"{field} = (\d+)" for field in fields)
    summary = re.compile(rf"^{re.escape(name)}: {counts}\s*$", re.MULTILINE)
    found = summary.findall(output)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} summary lines, one expected")
    values = dict(zip(fields, (int(value) for value in found[0])))
    checks = values["checks"]
    failures = values["failures"]
    unknown = values["unknown_outputs"]
    if checks == 0:
        raise BenchError(f"{name} made no checks")
    if failures > checks:
        raise BenchError(f"{name} counts {failures} failures in {checks} checks")

    if returncode != 0:
        stop = re.findall(rf"{re.escape(name)}: (\d+) failed checks", output)
        if failures + unknown == 0 or [int(value) for value in stop] != [failures + unknown]:
            raise BenchError(f"{name} exited with code {returncode}")
    return values


def run(command, work, log_path):
    """Run a command in work, keep its output in log_path, echo its progress"""
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    lines = []
    with open(log_path, "w") as log_file:
        for line in process.stdout:
            log_file.write(line)
            lines.append(line)
            # keep name = value lines out of the figures
            if "=" not in line and line.strip():
                log(f"  {line.rstrip()}")
    return process.wait(), "".join(lines)


def run_bench(work, name, sources, plusargs, extra=()):
    vvp_path = work / f"{name}.vvp"
    log(f"compiling {name}")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp_path)] + [str(ROOT / source) for source in sources]
    returncode, output = run(command, work, work / f"{name}.compile.log")
    if returncode != 0 or not vvp_path.is_file():
        raise BenchError(f"{name} did not compile (exit code {returncode})")

    log(f"running {name}")
    returncode, output = run(["vvp", "-n", str(vvp_path)] + list(plusargs), work, work / f"{name}.log")
    values = parse_summary(name, output, returncode, extra)
    log(f"{name}: {values['failures']} failed checks, {values['unknown_outputs']} unknown outputs")
    return values


def add_figures(figures, values, group):
    """Add one testbench's counts to the bench figures"""
    figures["failures"] += values["failures"]
    figures["unknown_outputs"] += values["unknown_outputs"]
    if group:
        figures[group] += values["failures"]
    if "alarms" in values:
        figures["healthy_alarms"] += values["alarms"]


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    # Run every testbench before judging, so that one error hides no other
    figures = dict.fromkeys(FIGURES, 0)
    errors = []
    for name, sources, plusargs, group, extra in BENCHES:
        try:
            add_figures(figures, run_bench(work, name, sources, plusargs, extra), group)
        except BenchError as error:
            log(f"error: {error}")
            errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))

    for figure in FIGURES:
        print(f"{figure} = {figures[figure]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
