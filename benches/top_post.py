#!/usr/bin/env python3
# Top bench figures

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import bits, power, raw, wave  # noqa: E402

POWER_RECORD = ROOT / "flow" / "logic_power.txt"


def supply_current(analog, fclk, vdd, record):
    """Analog and logic supply current in A, the logic's from the flow's record at this FCLK."""
    logic = record.current(fclk, vdd)
    return analog + logic, logic


def alarm_rises(time, alarm, slow, level):
    """Rises of alarm after the first slow edge, plus one if it is high at that edge."""
    if not slow.size:
        raise wave.WaveformError("no slow edge to count alarms from")
    time = np.real(time)
    alarm = np.real(alarm)
    rises = wave.edges(time, alarm, level, rising=True)
    high = np.interp(slow[0], time, alarm) >= level
    return int((rises > slow[0]).sum()) + int(high)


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
    periods = slow[hold_edge - 1:]
    analog = -bits.mean_over_periods(time, plot["i(vdut)"], periods)

    # Add the logic at the FCLK of the same periods. The record holds the flow's
    # figures at tt, so at another corner the logic's share is only an estimate.
    fclk = wave.window_frequency(time, plot["v(fclk)"], level, periods[0], periods[-1])
    record = power.read_record(POWER_RECORD)
    idd, logic = supply_current(analog, fclk, vdd, record)
    print(f"hold_release_edge = {hold_edge}")
    print(f"fclk_mhz = {fclk * 1e-6:.5f}")
    print(f"idd_analog_ma = {analog * 1e3:.5f}")
    print(f"idd_logic_ma = {logic * 1e3:.5f}")
    print(f"idd_ma = {idd * 1e3:.5f}")

    # Count alarms from the first slow edge on, once the logic has left its
    # reset. An alarm already high there counts as one.
    print(f"alarm_rises = {alarm_rises(time, plot['v(alarm)'], slow, level)}")

    # The run at code 31 serves the supply figure alone and stops one period
    # after the hold release, before ready. That leaves one slow edge for the
    # sampler, too few to require both raw values, so raw is scored at code 0.
    if float(os.environ.get("SIGNOFF_CODE", "0")) > 15:
        return

    # Score the sampler against FCLK
    score = bits.score_raw(time, plot["v(sclk)"], plot["v(fclk)"], plot["v(raw)"], level)
    print(f"raw_scored = {score.scored}")
    print(f"raw_skipped = {score.skipped}")
    print(f"raw_ones = {score.ones}")
    print(f"raw_errors = {score.errors}")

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
    except (raw.RawFileError, wave.WaveformError, power.PowerRecordError, KeyError, ValueError,
            OSError) as error:
        print(f"top bench: {error}", file=sys.stderr)
        sys.exit(1)
