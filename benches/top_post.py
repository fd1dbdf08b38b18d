#!/usr/bin/env python3
# Top bench figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import bits, raw, wave  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    print(f"reading {run_dir / 'top.raw'}", file=sys.stderr)
    plot = raw.find_plot(raw.read_raw(run_dir / "top.raw"), "transient")
    time = plot["time"].real

    slow = wave.edges(time, plot["v(sclk)"], level, rising=True)

    # Find the slow edge that released the hold, after the first edge since
    # the flops settle from their power-up state while enable is low
    hold_fall = wave.edges(time, plot["v(xdut.xslow.hold)"], level, rising=False)
    hold_fall = hold_fall[hold_fall > slow[0]] if slow.size else hold_fall[:0]
    if hold_fall.size != 1:
        raise wave.WaveformError(f"hold fell {hold_fall.size} times, once expected")
    # Count an edge up to 1 ns after the fall as the one that clocked it,
    # because both crossings lie inside one time step and their interpolated
    # order can flip
    hold_edge = int((slow < hold_fall[0] + 1e-9).sum())

    # Average supply current over the whole slow periods after the hold
    # release, from which every block of the macro runs as it does after ready
    idd = -bits.mean_over_periods(time, plot["i(vdut)"], slow[hold_edge - 1:])
    print(f"hold_release_edge = {hold_edge}")
    print(f"idd_ma = {idd * 1e3:.5f}")

    # The run at code 31 serves the supply figure alone and stops one period
    # after the hold release, before ready
    if float(os.environ.get("SIGNOFF_CODE", "0")) > 15:
        return

    # Score the strobed bits
    result = bits.check_bits(time, plot["v(sclk)"], plot["v(raw)"], plot["v(strobe)"],
                             plot["v(bit)"], plot["v(ready)"], level)
    (run_dir / "bits.txt").write_text("".join(str(value) for value in result.bits) + "\n")

    # Refuse a short run, since two or four bits can all match a stuck output
    if result.slow_edges < 8:
        raise wave.WaveformError(f"{result.slow_edges} slow edges scored after ready, 8 needed")

    print(f"ready_us = {result.ready_time * 1e6:.4f}")
    print(f"bits_scored = {result.slow_edges}")
    print(f"bits_ok_ratio = {result.ok_ratio:.6f}")
    print(f"early_strobes = {result.early_strobes}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawFileError, wave.WaveformError, KeyError, OSError) as error:
        print(f"top bench: {error}", file=sys.stderr)
        sys.exit(1)
