#!/usr/bin/env python3
# Datasheet plots

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402


def load_jitter_bench():
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def triangle(run, out, label):
    plot = raw.find_plot(raw.read_raw(run / "jitter" / "tt" / "tran.raw"), "transient")
    time = plot["time"].real * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time, plot["v(xslow.vint)"].real, label="vint (Cint)")
    axis.plot(time, plot["v(sclk)"].real, label="sclk", alpha=0.7)
    axis.set_xlabel("time after start (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Slow oscillator from enable at tt, {label}", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "slow_triangle_tt.png", dpi=90)
    plt.close(figure)


def spectrum(run, out, label):
    bench = load_jitter_bench()
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = run / "jitter" / corner / "noise_vint.raw"
        plot = bench.spectral_plot(path)
        thermal2, flicker2, _ = bench.contributions(plot)
        freq = plot["frequency"].real
        line, = axis.loglog(freq, np.sqrt(thermal2) * 1e6, label=f"{corner} thermal")
        axis.loglog(freq, np.sqrt(flicker2) * 1e6, linestyle=":", color=line.get_color(), label=f"{corner} 1/f")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise on Cint (uV/sqrt(Hz))")
    axis.set_title(f"Open noise path at VREF, .noise estimate, {label}", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "vint_noise.png", dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "davtrng" / "spec"),
                        help="the spec folder of a signoff run")
    parser.add_argument("--label", required=True, help="the name of the run, printed on each plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    print("writing slow_triangle_tt.png")
    triangle(run, out, args.label)
    print("writing vint_noise.png")
    spectrum(run, out, args.label)


if __name__ == "__main__":
    main()
