#!/usr/bin/env python3
"""FCLK in the first calibration trial against the fast oscillator at code 16"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.raw import RawFileError, find_plot, read_raw  # noqa: E402
from meas.run import FAILURE_PATTERNS, RunError, run_decks  # noqa: E402
from meas.wave import WaveformError, edges  # noqa: E402

# The logic starts its search at code 16 as the enable pulse of the top bench
# ends at 0.205 us, and holds it for two discarded and 257 counted slow
# periods, so the window below lies well inside the first trial.
ENABLE_TIME = 0.205e-6
WINDOW = (5e-6, 10e-6)
TRIAL_CODE = 16
# The top deck's operating point gives up on dynamic gmin stepping and
# completes with true gmin stepping, so that warning is no failure here
TOP_FAILURES = re.compile(FAILURE_PATTERNS.pattern.replace("gmin stepping failed|", ""), FAILURE_PATTERNS.flags)


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"trim_order: {message}", flush=True)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"expected one {old!r} in the deck, found {text.count(old)}")
    return text.replace(old, new)


def top_deck(work, header, netlist):
    """The top bench with bypass low, stopped 10.3 us after enable."""
    text = (ROOT / "benches" / "top.sp").read_text()
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:]) + "\n"
    body = body.replace("$ROOT", str(ROOT))
    body = replace_once(body, "vbypass bypass 0 {vdd}", "vbypass bypass 0 0")
    body = re.sub(r"^\.param tstop = .*$", f".param tstop = {(ENABLE_TIME + WINDOW[1]) * 1e6 + 0.1:.3f}u",
                  body, count=1, flags=re.MULTILINE)
    body = replace_once(body, "write top.raw v(sclk)", f"write {work / 'top.raw'} v(fclk) v(trim4) v(trim3) "
                        "v(trim2) v(trim1) v(trim0) v(sclk)")
    body = replace_once(body, ".save v(sclk)", ".save v(fclk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sclk)")
    return f"* {title} (trim order run)\n.include {header}\n.include {netlist}\n{body}"


def fast_deck(work, header, netlist):
    """The fast bench at code 16."""
    text = (ROOT / "benches" / "fast.sp").read_text()
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:]) + "\n"
    body = body.replace("$ROOT", str(ROOT))
    body = replace_once(body, ".param code=0", f".param code={TRIAL_CODE}")
    body = replace_once(body, "stop when v(done) > 0.5\nrun\n",
                        f"stop when v(done) > 0.5\nrun\nwrite {work / 'fast.raw'} v(fclk) v(vdd)\n")
    return f"* {title} (trim order run)\n.include {header}\n.include {netlist}\n{body}"


def window_frequency(time, signal, level, start, stop):
    """Mean frequency over the whole periods between start and stop."""
    rise = edges(time, signal, level, rising=True)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 11:
        raise WaveformError(f"{rise.size} rising edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return (rise.size - 1) / (rise[-1] - rise[0])


def code_seen(time, trim, level, start, stop):
    """Trim code on the macro's pins through the window, bit 4 first, or -1 when it moves."""
    inside = (time >= start) & (time <= stop)
    code = 0
    for bit, wave in zip((4, 3, 2, 1, 0), trim):
        high = wave[inside] >= level
        if high.all():
            code |= 1 << bit
        elif high.any():
            return -1
    return code


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment is incomplete ({error})") from None
    work.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build" / "logic" / "davtrng_ctrl.vvp").is_file():
        raise BenchError("build/logic/davtrng_ctrl.vvp is missing, run make cosim")

    # Run the whole circuit and the fast oscillator side by side
    run_decks(work, {"top": top_deck(work, header, netlist), "fast": fast_deck(work, header, netlist)},
              failures=TOP_FAILURES, ends={"top": "top run done"}, progress=log)
    level = 0.5 * vdd

    # Read FCLK in the window of the first trial
    log("reading the top run")
    top = find_plot(read_raw(work / "top.raw"), "transient")
    time = np.real(top["time"])
    start, stop = ENABLE_TIME + WINDOW[0], ENABLE_TIME + WINDOW[1]
    if time[-1] < stop:
        raise BenchError(f"the top run ended at {time[-1] * 1e6:.2f} us, before the window closed")
    fclk_top = window_frequency(time, np.real(top["v(fclk)"]), level, start, stop)
    code = code_seen(time, [np.real(top[f"v(trim{bit})"]) for bit in (4, 3, 2, 1, 0)], level, start, stop)

    # Read FCLK of the fast oscillator over its last ten periods
    log("reading the fast run")
    fast = find_plot(read_raw(work / "fast.raw"), "transient")
    fast_time = np.real(fast["time"])
    rise = edges(fast_time, np.real(fast["v(fclk)"]), level, rising=True)
    if rise.size < 13:
        raise WaveformError(f"the fast run holds {rise.size} rising fclk edges, 13 expected")
    fclk_fast = 10 / (rise[12] - rise[2])

    print(f"trial_code = {code}")
    print(f"fclk_mhz = {fclk_top / 1e6:.5g}")
    print(f"fast_fclk_mhz = {fclk_fast / 1e6:.5g}")
    print(f"fclk_error_pct = {100 * abs(fclk_top - fclk_fast) / fclk_fast:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, RawFileError, WaveformError, ValueError, OSError) as error:
        print(f"trim_order: error: {error}", file=sys.stderr)
        sys.exit(1)
