#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import power  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95")
# Power is estimated at the typical corner with FCLK at 33.7 MHz, the ring's
# code 31 at tt (fast bench in the CI run of commit 883cf74)
POWER_CORNER = "tt_025C_1v80"
POWER_FCLK_NS = 29.7
POWER_RECORD = ROOT / "flow" / "logic_power.txt"
PLATFORM = "sky130hd"
DESIGN = "davtrng_logic"
CORES = 2


class FlowError(RuntimeError):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def run(command, cwd, log_path, environment):
    log(f"running {' '.join(str(part) for part in command[:3])} ... (log {log_path})")
    with open(log_path, "w") as handle:
        code = subprocess.call(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if code != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {code}, last lines of {log_path}:\n{tail}")


def parse_slack(text):
    """Setup and hold slack of one corner, from the report script's output."""
    start = text.find("flow_report: slack")
    if start < 0:
        raise FlowError("the report script printed no slack section")
    section = text[start:]
    end = section.find("flow_report:", len("flow_report: slack"))
    if end >= 0:
        section = section[:end]
    found = {}
    for line in section.splitlines():
        match = re.match(r"^worst slack (max|min) (\S+)$", line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"two worst {match.group(1)} slack lines")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"unparsed slack line: {line!r}") from None
            if not math.isfinite(value):
                raise FlowError(f"slack {match.group(2)} is not a number of ns, so no path was timed: {line!r}")
            found[match.group(1)] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack line")

    # Require a reported path each way, since a worst slack alone does not show that a path was timed
    paths = re.split(r"^(?=Startpoint: )", section, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError("report_checks printed no Startpoint line, so no path was timed")
    kinds = set()
    for path in paths:
        kind = re.findall(r"^Path Type: (max|min)\s*$", path, re.MULTILINE)
        if len(kind) != 1:
            raise FlowError(f"a path from {path.splitlines()[0]!r} has {len(kind)} Path Type lines, one expected")
        kinds.add(kind[0])
    for kind in ("max", "min"):
        if kind not in kinds:
            raise FlowError(f"report_checks printed no {kind} path, so the worst {kind} slack names no timed path")
    return found["max"], found["min"]


def worst(slacks):
    """Least slack over the corners, with the corner that has it."""
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def parse_single(text, name):
    found = re.findall(rf"^flow_report: {name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the report script printed {len(found)} lines for {name}, one expected")
    return float(found[0])


def parse_power_total(text):
    """Leakage and total power in W from the Total line of report_power after the power marker."""
    start = text.find("flow_report: power")
    if start < 0:
        raise FlowError("the report script printed no power section")
    for line in text[start:].splitlines():
        words = line.split()
        if words and words[0] == "Total":
            try:
                return float(words[3]), float(words[4])
            except (IndexError, ValueError):
                raise FlowError(f"unparsed power line: {line!r}") from None
    raise FlowError("report_power printed no Total line")


def parse_power(text):
    """Total power in mW."""
    return parse_power_total(text)[1] * 1e3


def logic_power(text):
    """Leakage and energy per FCLK cycle at the power corner."""
    leakage, total = parse_power_total(text)
    try:
        return power.from_report(leakage, total, POWER_FCLK_NS * 1e-9)
    except ValueError as error:
        raise FlowError(str(error)) from None


def record_error_pct(fresh, record):
    """Difference of the energy per cycle from the committed record, in percent of the record."""
    return 100 * abs(fresh.energy - record.energy) / record.energy


def flow_commit():
    """Commit of the flow's inputs, which must hold no uncommitted change."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "flow", "meas"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise FlowError(f"git cannot name the commit of the record: {error}") from None
    changed = [line for line in changed if not line.endswith(str(POWER_RECORD.relative_to(ROOT)))]
    if changed:
        raise FlowError(f"commit the flow's inputs before recording, changed: {'; '.join(changed)}")
    return commit


def parse_route_violations(text):
    """Violations left after the detailed router's last iteration, plus antenna nets."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("the detailed router's log holds no violation count")
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router's log does not show a finished run")
    antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not antenna:
        raise FlowError("the detailed router's log holds no antenna check")
    return int(found[-1]) + int(antenna[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true",
                        help=f"write the logic's power at {POWER_CORNER} to {POWER_RECORD.relative_to(ROOT)}")
    arguments = parser.parse_args()
    if arguments.record:
        commit = flow_commit()
        os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "flow_record"))

    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        flow_home = Path(os.environ["FLOW_HOME"])
        pdk_root = Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        raise FlowError(f"environment variable {error} is not set") from None
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {flow_home}")
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    orfs.mkdir(exist_ok=True)

    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    environment["KIT_LIB_DIR"] = str(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib")

    # Run the stock flow to the final block
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
         f"NUM_CORES={CORES}"], orfs, work / "make.log", environment)
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    for needed in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow left no {needed} in {results}")

    # Time the routed block at each corner, one corner loaded at a time
    environment["RESULTS_DIR"] = str(results)
    setup, hold = {}, {}
    for corner in CORNERS + (POWER_CORNER,):
        environment["TIMING_LIB"] = str(Path(environment["KIT_LIB_DIR"]) / f"sky130_fd_sc_hd__{corner}.lib")
        if corner == POWER_CORNER:
            environment["POWER_FCLK_NS"] = str(POWER_FCLK_NS)
        report_log = work / f"report_{corner}.log"
        run(["openroad", "-exit", "-no_init", str(REPORT_SCRIPT)], work, report_log, environment)
        report = report_log.read_text(errors="replace")
        if corner in CORNERS:
            setup[corner], hold[corner] = parse_slack(report)
            log(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
        else:
            cells = parse_single(report, "cells")
            area = parse_single(report, "area")
            power_mw = parse_power(report)
            fresh = logic_power(report)
    setup_slack, setup_corner = worst(setup)
    hold_slack, hold_corner = worst(hold)
    log(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no detailed routing log {route_log}")
    violations = parse_route_violations(route_log.read_text(errors="replace"))

    log("figures from the routed block")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"route_violations = {violations:d}")
    print(f"cells = {int(cells):d}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {power_mw:.5f}")
    print(f"logic_energy_pj = {fresh.energy * 1e12:.5f}")

    # Write the record for the top bench, then compare with the record either way
    if arguments.record:
        source = (f"from the flow run of commit {commit} at {POWER_CORNER} with FCLK at {POWER_FCLK_NS} ns "
                  "and inputs at 10 % activity")
        power.write_record(POWER_RECORD, fresh, source)
        log(f"wrote {POWER_RECORD}")
    try:
        record = power.read_record(POWER_RECORD)
    except power.PowerRecordError as error:
        raise FlowError(str(error)) from None
    print(f"logic_power_record_error_pct = {record_error_pct(fresh, record):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
