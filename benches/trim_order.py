#!/usr/bin/env python3
"""Trim bit order, whole circuit against the fast oscillator"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.raw import RawFileError, find_plot, read_raw  # noqa: E402
from meas.run import RunError, run_decks  # noqa: E402
from meas import wave  # noqa: E402
from meas.wave import WaveformError, edges  # noqa: E402

BITS = (4, 3, 2, 1, 0)
TRIAL_CODE = 16

# The top run holds bypass high with bypass_trim at 1, steps it to 2, 4 and
# 8, and then lowers bypass, so that the logic restarts and tries code 16.
# A change of bypass_trim reaches trim on the next FCLK edge, and the fall
# of bypass on the third. The bias cell and ring settle about 2.3 us after
# the enable edge at 0.205 us, and within two FCLK periods of a code change,
# so each window opens 0.4 us after its change and closes 0.05 us before
# the next.
BYPASS_STEPS = ((1, 0.0), (2, 3.8e-6), (4, 5.3e-6), (8, 6.8e-6))
BYPASS_END = 8.3e-6
TOP_STOP = 9.9e-6
FIRST_WINDOW = 2.6e-6
SETTLE = 0.4e-6
MARGIN = 0.05e-6
EDGE = 5e-9

# A window whose second half runs faster or slower than its first by more
# than this has not settled
SETTLED_PCT = 0.5

# FCLK of the fast oscillator over rises 3 to 7, each run stopped on the
# 7th. As in the model bench, this reads the frequency of the fast bench's
# rises 3 to 13 within 0.005 % in about half the steps.
FAST_SKIP = 2
FAST_PERIODS = 4
FAST_STOP_EDGE = FAST_SKIP + FAST_PERIODS + 1


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"trim_order: {message}", flush=True)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"expected one {old!r} in the deck, found {text.count(old)}")
    return text.replace(old, new)


def replace_line(text, pattern, new):
    """Replace the one whole line that matches pattern."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line like {pattern!r} in the deck, found {len(found)}")
    return re.sub(pattern, lambda match: new, text, count=1, flags=re.MULTILINE)


def split_deck(path):
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    return lines[0], ("\n".join(lines[1:]) + "\n").replace("$ROOT", str(ROOT))


def schedule():
    """Each code with its window, codes 1 to 8 in bypass and then the first trial."""
    starts = BYPASS_STEPS + ((TRIAL_CODE, BYPASS_END),)
    ends = [time for _, time in starts[1:]] + [TOP_STOP]
    windows = []
    for (code, start), end in zip(starts, ends):
        opens = FIRST_WINDOW if start == 0 else start + SETTLE
        windows.append((code, opens, end - MARGIN))
    return windows


def level_text(high):
    return "{vdd}" if high else "0"


def pwl(levels):
    """PWL source text for (time, high) pairs from time 0, with EDGE ramps."""
    points = [f"0 {level_text(levels[0][1])}"]
    for (_, before), (time, after) in zip(levels[:-1], levels[1:]):
        points.append(f"{time * 1e9:g}n {level_text(before)}")
        points.append(f"{(time + EDGE) * 1e9:g}n {level_text(after)}")
    return f"pwl({' '.join(points)})"


def top_deck(work, header, netlist):
    """The top bench walking codes 1, 2, 4 and 8 in bypass, then code 16 from the logic."""
    title, body = split_deck(ROOT / "benches" / "top.sp")

    # Drive bypass and bypass_trim through kit buffers
    bypass = pwl([(0.0, True), (BYPASS_END, False)])
    body = replace_once(body, "vbypass bypass 0 {vdd}\n",
                        f"vbypass bypass_drive 0 {bypass}\n"
                        "xbuf_bypass bypass_drive 0 0 vdd_bench vdd_bench bypass sky130_fd_sc_hd__buf_2\n")
    for bit in BITS:
        levels = [(time, bool(code >> bit & 1)) for code, time in BYPASS_STEPS]
        body = replace_once(body, f"vcode{bit} code{bit} 0 {{vdd*b{bit}}}\n",
                            f"vcode{bit} code{bit}_drive 0 {pwl(levels)}\n"
                            f"xbuf_code{bit} code{bit}_drive 0 0 vdd_bench vdd_bench code{bit} "
                            "sky130_fd_sc_hd__buf_2\n")

    # Stop after the last window and keep FCLK and the trim pins
    pins = " ".join(f"v(trim{bit})" for bit in BITS)
    body = replace_line(body, r"^\.param tstop = .*$", f".param tstop = {TOP_STOP * 1e6:.3f}u")
    body = replace_line(body, r"^\.save .*$", f".save v(fclk) {pins} v(done)")
    body = replace_line(body, r"^write top\.raw .*$", f"write {work / 'top.raw'} v(fclk) {pins}")
    return f"* {title} (trim order run)\n.include {header}\n.include {netlist}\n{body}"


def fast_deck(work, header, netlist, codes):
    """The fast bench at each code in turn, in one ngspice process."""
    title, body = split_deck(ROOT / "benches" / "fast.sp")
    pins = " ".join(f"v(trim{bit})" for bit in BITS)
    body = replace_once(body, ".param code=0\n", f".param code={codes[0]}\n")
    body = replace_line(body, r"^\.save .*$", f".save v(fclk) {pins} v(done)")
    body = replace_line(body, r"^adone \[rise\d+\] \[done\] to_stop$", f"adone [rise{FAST_STOP_EDGE}] [done] to_stop")
    if not re.search(rf"^a\S+ \S+ d_fclk NULL NULL rise{FAST_STOP_EDGE} ", body, flags=re.MULTILINE):
        raise BenchError(f"fast.sp counts no rise{FAST_STOP_EDGE}")

    # Run every code in place of the bench's own measurement
    marker = "stop when v(done) > 0.5\nrun\n"
    if body.count(marker) != 1 or body.count(".endc\n") != 1:
        raise BenchError("fast.sp needs one 'stop when v(done) > 0.5' and 'run' and one '.endc'")
    head, tail = body.split(marker)
    if ".endc\n" not in tail:
        raise BenchError("fast.sp runs after its '.endc'")
    steps = []
    for index, code in enumerate(codes):
        if index:
            steps += [f"alterparam code={code}", "reset"]
        steps += ["stop when v(done) > 0.5", "run", f"write {fast_raw(work, code)} v(fclk) {pins}",
                  f"echo \"fast run at code {code} done\""]
    body = head + "\n".join(steps) + "\n" + tail[tail.index(".endc\n"):]
    return f"* {title} (trim order run)\n.include {header}\n.include {netlist}\n{body}"


def fast_raw(work, code):
    return work / f"fast_{code:02d}.raw"


# Rising FCLK edges that a window must hold
WINDOW_RISES = 9


def window_frequency(time, signal, level, start, stop):
    """Mean frequency over the whole periods between start and stop."""
    return wave.window_frequency(time, signal, level, start, stop, WINDOW_RISES)


def window_drift(time, signal, level, start, stop):
    """Frequency change from the first to the second half of the window, in percent."""
    rise = wave.window_rises(time, signal, level, start, stop, WINDOW_RISES)
    half = rise.size // 2
    first = half / (rise[half] - rise[0])
    second = (rise.size - 1 - half) / (rise[-1] - rise[half])
    return 100 * (second - first) / first


def code_seen(time, trim, level, start, stop):
    """Trim code on the macro's pins through the window, bit 4 first, or -1 when it moves."""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        return -1
    code = 0
    for bit, pin in zip(BITS, trim):
        high = pin[inside] >= level
        if high.all():
            code |= 1 << bit
        elif high.any():
            return -1
    return code


def check_code(seen, expected, where):
    if seen != expected:
        shown = "a moving code" if seen < 0 else f"code {seen}"
        raise BenchError(f"{where}: the trim pins hold {shown}, code {expected} expected")


def error_pct(top, fast):
    return 100 * abs(top - fast) / fast


def worst(errors):
    """The code with the largest error, from (code, error) pairs."""
    if not errors:
        raise BenchError("no codes were compared")
    return max(errors, key=lambda pair: pair[1])


def trim_waves(plot):
    return [np.real(plot[f"v(trim{bit})"]) for bit in BITS]


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment is incomplete ({error})") from None
    work.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build" / "logic" / "davtrng_logic.vvp").is_file():
        raise BenchError("build/logic/davtrng_logic.vvp is missing, run make cosim")
    windows = schedule()
    codes = [code for code, _, _ in windows]
    for path in [work / "top.raw"] + [fast_raw(work, code) for code in codes]:
        path.unlink(missing_ok=True)

    # Run the whole circuit and the fast oscillator side by side
    run_decks(work, {"top": top_deck(work, header, netlist), "fast": fast_deck(work, header, netlist, codes)},
              progress=log,
              ends={"top": "top run done", "fast": f"fast run at code {codes[-1]} done"})
    level = 0.5 * vdd

    # Read FCLK and the trim pins in each window of the top run
    log("reading the top run")
    top = find_plot(read_raw(work / "top.raw"), "transient")
    time = np.real(top["time"])
    if time[-1] < windows[-1][2]:
        raise BenchError(f"the top run ended at {time[-1] * 1e6:.2f} us, before the last window closed")
    fclk = np.real(top["v(fclk)"])
    pins = trim_waves(top)
    top_mhz, seen = {}, {}
    for code, start, stop in windows:
        seen[code] = code_seen(time, pins, level, start, stop)
        where = f"top run, {start * 1e6:.2f} to {stop * 1e6:.2f} us"
        check_code(seen[code], code, where)
        drift = window_drift(time, fclk, level, start, stop)
        log(f"code {code} window {start * 1e6:.2f} to {stop * 1e6:.2f} us, FCLK moves {drift:+.3f} % across it")
        if abs(drift) > SETTLED_PCT:
            raise BenchError(f"{where}: FCLK moves {drift:+.3f} % across the window, which has not settled")
        top_mhz[code] = window_frequency(time, fclk, level, start, stop) / 1e6

    # Read each fast run over rises 3 to 7
    fast_mhz = {}
    for code in codes:
        log(f"reading the fast run at code {code}")
        fast = find_plot(read_raw(fast_raw(work, code)), "transient")
        fast_time = np.real(fast["time"])
        rise = edges(fast_time, np.real(fast["v(fclk)"]), level, rising=True)
        if rise.size < FAST_STOP_EDGE:
            raise WaveformError(f"the fast run at code {code} holds {rise.size} rising fclk edges, "
                                f"{FAST_STOP_EDGE} expected")
        first, last = rise[FAST_SKIP], rise[FAST_SKIP + FAST_PERIODS]
        check_code(code_seen(fast_time, trim_waves(fast), level, first, last), code, f"fast run at code {code}")
        fast_mhz[code] = FAST_PERIODS / (last - first) / 1e6

    # Compare every code
    errors = []
    for code, _, _ in windows:
        errors.append((code, error_pct(top_mhz[code], fast_mhz[code])))
        print(f"code{code}_trim = {seen[code]}")
        print(f"code{code}_top_mhz = {top_mhz[code]:.5g}")
        print(f"code{code}_fast_mhz = {fast_mhz[code]:.5g}")
        print(f"code{code}_error_pct = {errors[-1][1]:.4g}")
    worst_code, worst_error = worst(errors)
    print(f"worst_code = {worst_code}")
    print(f"fclk_error_pct = {worst_error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, RawFileError, WaveformError, ValueError, OSError) as error:
        print(f"trim_order: error: {error}", file=sys.stderr)
        sys.exit(1)
