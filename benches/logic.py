#!/usr/bin/env python3
"""Self-checking logic testbenches in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each testbench with its sources and plusargs. The first keeps the SCLK sweep
# and the reset test on synthetic clocks, the second runs the logic around
# the model.
BENCHES = (
    ("davtrng_ctrl_tb", ("rtl/davtrng_ctrl.sv", "rtl/tb/davtrng_ctrl_tb.sv"), ()),
    ("davtrng_logic_tb",
     ("rtl/davtrng_ctrl.sv", "model/davtrng_macro.sv", "rtl/tb/davtrng_logic_tb.sv"),
     (f"+cases={ROOT / 'tests' / 'cases'}",)),
)

ERROR_LINE = re.compile(r"^\s*(logic|model): error:", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def parse_summary(name, output, returncode):
    """Failures and unknown outputs from one testbench's own summary line.

    The testbench stops with $fatal after its summary when a check failed,
    so a non-zero exit is taken only with a summary that counts failures and
    the matching stop line. Anything else is an error, never a zero.
    """
    error = ERROR_LINE.search(output)
    if error:
        line = output[error.start():].splitlines()[0].strip()
        raise BenchError(f"{name} stopped: {line}")

    summary = re.compile(
        rf"^{re.escape(name)}: checks = (\d+) failures = (\d+) unknown_outputs = (\d+)\s*$",
        re.MULTILINE)
    found = summary.findall(output)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} summary lines, one expected")
    checks, failures, unknown = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError(f"{name} made no checks")
    if failures > checks:
        raise BenchError(f"{name} counts {failures} failures in {checks} checks")

    if returncode != 0:
        stop = re.findall(rf"{re.escape(name)}: (\d+) failed checks", output)
        if failures + unknown == 0 or [int(value) for value in stop] != [failures + unknown]:
            raise BenchError(f"{name} exited with code {returncode}")
    return failures, unknown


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


def run_bench(work, name, sources, plusargs):
    vvp_path = work / f"{name}.vvp"
    log(f"compiling {name}")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp_path)] + [str(ROOT / source) for source in sources]
    returncode, output = run(command, work, work / f"{name}.compile.log")
    if returncode != 0 or not vvp_path.is_file():
        raise BenchError(f"{name} did not compile (exit code {returncode})")

    log(f"running {name}")
    returncode, output = run(["vvp", "-n", str(vvp_path)] + list(plusargs), work, work / f"{name}.log")
    failures, unknown = parse_summary(name, output, returncode)
    log(f"{name}: {failures} failed checks, {unknown} unknown outputs")
    return failures, unknown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    failures = 0
    unknown = 0
    for name, sources, plusargs in BENCHES:
        bench_failures, bench_unknown = run_bench(work, name, sources, plusargs)
        failures += bench_failures
        unknown += bench_unknown

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
