#!/usr/bin/env python3
"""Counted period jitter with a seeded noise current"""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.noise import period_sigma, realised_periods  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402
from meas.run import RunError, run_decks  # noqa: E402
from meas.wave import edges  # noqa: E402

spec = importlib.util.spec_from_file_location("jitter", ROOT / "benches" / "jitter.py")
jitter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(jitter)

SEED = 1
PERIODS = int(os.environ.get("JITTER_PWL_PERIODS", "2000"))
STEP = 20e-9
MAX_STEP = jitter.TRAN_CAP
SETTLE = 40e-6
HOLD_INDUCTANCE = 1e3


def log(message):
    print(f"jitter_pwl: {message}", flush=True)


def noise_current(freq, density_v, ich, slope, duration):
    """Samples of a current whose density matches the thermal noise on vint."""
    capacitance = ich / slope
    omega = 2 * np.pi * freq
    density_i2 = density_v ** 2 * (omega * capacitance - 1 / (omega * HOLD_INDUCTANCE)) ** 2

    # shape seeded white noise of unit one-sided density
    count = int(np.ceil(duration / STEP)) + 1
    rng = np.random.default_rng(SEED)
    white = rng.normal(0.0, np.sqrt(1.0 / (2 * STEP)), count)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(count, STEP)
    inside = (bins >= freq[0]) & (bins <= freq[-1])
    gain = np.zeros_like(bins)
    gain[inside] = np.sqrt(np.exp(np.interp(np.log(bins[inside]), np.log(freq), np.log(density_i2))))
    samples = np.fft.irfft(spectrum * gain, count)
    return np.arange(count) * STEP, samples


def long_deck(work, header, netlist, vdd, stop, source):
    lines = jitter.common_lines("jitter_pwl: slow oscillator with a seeded noise current into vint",
                                header, netlist, vdd)
    lines += [
        f"Venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})",
        "",
        "* sclk loads: the sampler and the logic's first flop",
        *jitter.SCLK_LOADS,
        "",
        "* slow oscillator, flat so that vint can take the noise current",
        *jitter.slow_osc_body(),
        "",
        "* seeded noise current",
        "Anoise %i([vint]) noise_file",
        f".model noise_file filesource (file=\"{source}\" amploffset=[0] amplscale=[1] "
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "",
        *jitter.STEP_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(sclk) v(vint) v(hold)",
        f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
        f"write {work / 'long.raw'} v(sclk) v(vint) v(hold)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    work, header, netlist, vdd = jitter.environment()
    work.mkdir(parents=True, exist_ok=True)

    # spectrum, slope and frequency as the jitter bench takes them
    runs = run_decks(work, {
        "tran": jitter.transient_deck(work, header, netlist, vdd),
        "noise": jitter.noise_deck(work, header, netlist, vdd),
    }, progress=log)
    fs, slope, _ = jitter.transient_figures(work / "tran.raw")
    current_up = jitter.echoed(runs["noise"].log, "op_current_up")
    current_down = jitter.echoed(runs["noise"].log, "op_current_down")
    ich = 0.5 * (current_up - current_down)
    if current_up <= 0 or current_down >= 0:
        raise jitter.BenchError(f"ramp currents from the operating points have the wrong sign ({current_up:g}, {current_down:g} A)")
    plot = jitter.spectral_plot(work / "noise_vint.raw")
    freq = np.real(plot["frequency"])
    thermal2, _, _ = jitter.contributions(plot)
    expected = period_sigma(freq, np.sqrt(thermal2), fs, slope)
    log(f"expected period sigma {expected * 1e9:.1f} ns at fs {fs / 1e3:.1f} kHz")

    # noise current file
    stop = SETTLE + (PERIODS + 3) / fs
    time, current = noise_current(freq, np.sqrt(thermal2), ich, slope, stop)
    source = work / "noise_current.txt"
    np.savetxt(source, np.column_stack((time, current)), fmt="%.6e")
    log(f"{time.size} noise samples, rms {np.std(current) * 1e9:.2f} nA, running {stop * 1e3:.2f} ms")

    # long transient
    run_decks(work, {"long": long_deck(work, header, netlist, vdd, stop, source)}, progress=log)
    long_plot = read_raw(work / "long.raw")[0]
    t = np.real(long_plot["time"])
    sclk = np.real(long_plot["v(sclk)"])
    rise = edges(t, sclk, 0.5 * vdd, rising=True)
    fall = edges(t, sclk, 0.5 * vdd, rising=False)
    jitter.check_hold(t, np.real(long_plot["v(hold)"]), 0.5 * vdd, SETTLE / 4)
    rise = rise[rise > SETTLE]
    periods = np.diff(rise)
    if periods.size < PERIODS // 2:
        raise jitter.BenchError(f"only {periods.size} periods in the long transient")
    measured = float(np.std(periods, ddof=1))

    # Integrate this very noise record over each period's own ramps, with the
    # up and down currents apart, so that the seed's sampling spread and the
    # ramp asymmetry drop out of the comparison with the circuit.
    # The file source's positive current leaves vint, so it charges Cint negatively.
    realised = realised_periods(time, -current, rise, fall, current_up, -current_down)
    realised_sigma = float(np.std(realised, ddof=1))
    correlation = float(np.corrcoef(periods, realised)[0, 1])
    gain = float(np.polyfit(realised, periods, 1)[0])
    residual = float(np.std(periods - np.polyval(np.polyfit(realised, periods, 1), realised), ddof=1))

    print(f"periods = {periods.size}")
    print(f"measured_period_sigma_ns = {measured * 1e9:.6g}")
    print(f"expected_period_sigma_ns = {expected * 1e9:.6g}")
    print(f"ratio = {measured / expected:.6g}")
    print(f"realised_period_sigma_ns = {realised_sigma * 1e9:.6g}")
    print(f"ratio_to_realised = {measured / realised_sigma:.6g}")
    print(f"correlation = {correlation:.6g}")
    print(f"gain_to_realised = {gain:.6g}")
    print(f"residual_sigma_ns = {residual * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (jitter.BenchError, RunError, RawFileError, ValueError, OSError) as error:
        print(f"jitter_pwl: error: {error}", file=sys.stderr)
        sys.exit(1)
