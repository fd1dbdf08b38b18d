#!/usr/bin/env python3
"""Compare the slow and jitter benches at the bench's step against a finer step.

Reads one `signoff sim` output folder (its spec/ directory) that holds the
runs of two benches side by side, for example `slow` (gear, reltol 1e-4,
chgtol 1e-16, 5 ns cap) and `slow_1n` (the same deck with the default chgtol
and a 1 ns cap), and writes a Markdown table of every figure at every corner
and mismatch sample that both ran, with the relative difference.

A run folder whose figures are missing counts as a failed run (for these
benches: a hold that was missed or returned, or an ngspice error), and the
script exits non-zero if any figure differs by more than the tolerance or if
any run of either bench has no figures.

    python3 runs/compare_steps.py SPEC_DIR --pair slow:slow_1n:freq_khz,first_edge_us \
        --pair jitter:jitter_1n:sigma_ns,fs_khz,slope_v_per_us --tolerance-pct 0.1
"""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]


def figures(folder):
    """Figures printed as 'name = number' in a run folder's log."""
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            found = {}
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
            return found
    return {}


def order(name):
    corner, _, sample = name.partition("_sample_")
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return (rank, int(sample) if sample else 0, name)


def compare(spec, coarse, fine, names, tolerance):
    rows, worst, failed = [], {n: 0.0 for n in names}, []
    coarse_runs = {p.name for p in (spec / coarse).iterdir() if p.is_dir()}
    fine_runs = {p.name for p in (spec / fine).iterdir() if p.is_dir()}
    for run in sorted(coarse_runs | fine_runs, key=order):
        if run not in coarse_runs or run not in fine_runs:
            failed.append(f"{run}: ran in only one of {coarse} and {fine}")
            continue
        a, b = figures(spec / coarse / run), figures(spec / fine / run)
        cells = [run.replace("_sample_", " sample ")]
        for name in names:
            if name not in a or name not in b:
                failed.append(f"{run}: no {name} from {coarse if name not in a else fine}")
                cells += ["no value", "no value", ""]
                continue
            diff = 100.0 * (a[name] - b[name]) / b[name]
            worst[name] = max(worst[name], abs(diff))
            cells += [f"{a[name]:.6g}", f"{b[name]:.6g}", f"{diff:+.3f}"]
        rows.append(cells)
    head = ["Run"]
    for name in names:
        head += [f"{name}, {coarse}", f"{name}, {fine}", "diff %"]
    out = [f"| {' | '.join(head)} |", "|" + "---|" * len(head)]
    out += [f"| {' | '.join(r)} |" for r in rows]
    summary = ", ".join(f"{n} {worst[n]:.3f} %" for n in names)
    out.append("")
    out.append(f"{len(rows)} runs in both; largest difference: {summary}; tolerance {tolerance} %.")
    over = [n for n in names if worst[n] > tolerance]
    return out, failed, over


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("--pair", action="append", required=True,
                        help="COARSE:FINE:figure,figure")
    parser.add_argument("--tolerance-pct", type=float, default=0.1)
    args = parser.parse_args()
    bad = False
    for pair in args.pair:
        coarse, fine, names = pair.split(":")
        lines, failed, over = compare(args.spec, coarse, fine, names.split(","),
                                      args.tolerance_pct)
        print(f"### {coarse} against {fine}\n")
        print("\n".join(lines))
        for item in failed:
            print(f"- failed: {item}")
        for name in over:
            print(f"- over the tolerance: {name}")
        print()
        bad = bad or bool(failed) or bool(over)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
