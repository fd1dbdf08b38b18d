#!/usr/bin/env python3
"""Where the counted period of a seeded-period run departs from its noise record.

Reads the run folders that `signoff sim runs/pwl.toml pwl --samples 0 --out OUT`
leaves under OUT/spec/pwl/CORNER and prints, for each:
- the lag-1 correlation of the counted periods, of the periods that the noise
  record alone gives (meas.noise.realised_periods), and of the residual after a
  straight-line fit of one on the other, which shows whether the circuit carries
  noise from one period into the next beyond what the record itself does;
- the noiseless triangle's slope in tenths of each ramp, from the jitter
  transient of the same folder, which shows how the ramp current varies along
  the ramp.

    python3 runs/pwl_analysis.py OUT/spec/pwl/tt OUT/spec/pwl/ff_cold
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.noise import realised_periods  # noqa: E402
from meas.raw import read_raw  # noqa: E402
from meas.wave import edges  # noqa: E402

SETTLE = 40e-6


def lag1(values):
    centred = values - values.mean()
    return float(np.dot(centred[1:], centred[:-1]) / np.dot(centred, centred))


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"no single {name} in the noise log")
    return float(found[0])


def ramp_slopes(folder, skip=5):
    """Mean slope (V/us) of each tenth of the up and down ramps after skip periods."""
    plot = read_raw(folder / "tran.raw")[0]
    time = np.real(plot["time"])
    vint = np.real(plot["v(xslow.vint)"])
    sclk = np.real(plot["v(sclk)"])
    rise = edges(time, sclk, 0.5 * sclk.max(), rising=True)
    if rise.size < skip + 3:
        raise SystemExit(f"{folder}: only {rise.size} rising sclk edges in the transient")
    inside = (time > rise[skip]) & (time < rise[-1])
    time, vint = time[inside], vint[inside]
    low, span = vint.min(), vint.max() - vint.min()
    result = {}
    for rising in (True, False):
        tenths = []
        for k in range(1, 9):
            a, b = low + 0.1 * k * span, low + 0.1 * (k + 1) * span
            first = edges(time, vint, a if rising else b, rising=rising)
            second = edges(time, vint, b if rising else a, rising=rising)
            slopes = [(b - a) / (second[second > t0][0] - t0) for t0 in first if np.any(second > t0)]
            tenths.append(np.mean(slopes) / 1e6)
        result["up" if rising else "down"] = tenths
    return result


def main(folders):
    for name in folders:
        folder = Path(name)
        noise_log = (folder / "noise.log").read_text(errors="replace")
        current_up = echoed(noise_log, "op_current_up")
        current_down = echoed(noise_log, "op_current_down")
        vdd = float(re.search(r"^Vdd vdd 0 (\S+)$", (folder / "long.sp").read_text(), re.MULTILINE).group(1))

        plot = read_raw(folder / "long.raw")[0]
        time = np.real(plot["time"])
        sclk = np.real(plot["v(sclk)"])
        rise = edges(time, sclk, 0.5 * vdd, rising=True)
        fall = edges(time, sclk, 0.5 * vdd, rising=False)
        rise = rise[rise > SETTLE]
        periods = np.diff(rise)

        record = np.loadtxt(folder / "noise_current.txt")
        realised = realised_periods(record[:, 0], -record[:, 1], rise, fall, current_up, -current_down)
        fit = np.polyfit(realised, periods, 1)
        residual = periods - np.polyval(fit, realised)

        print(f"{folder}:")
        print(f"  periods {periods.size}, gain to the record {fit[0]:.4f}, residual sigma {np.std(residual, ddof=1) * 1e9:.2f} ns")
        print(f"  lag-1 correlation: counted {lag1(periods):.4f}, record {lag1(realised):.4f}, "
              f"residual {lag1(residual):.4f} (two sigma of zero: {2 / np.sqrt(periods.size):.4f})")
        for ramp, tenths in ramp_slopes(folder).items():
            print(f"  {ramp} ramp slope by tenth of the swing, V/us: " + " ".join(f"{value:.4f}" for value in tenths))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
