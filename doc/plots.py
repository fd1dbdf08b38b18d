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

from meas import bits, raw  # noqa: E402


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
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
    bench = load_bench("jitter")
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


CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")


def read_parameters(path):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[-1].strip() != "end":
        raise SystemExit(f"{path} has no end line and may be cut short")
    values = {}
    for line in lines[:-1]:
        name, value = line.split()
        values[name] = float(value)
    return values


def fclk_codes(run, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    codes = np.arange(32)
    for corner in CORNERS:
        params = read_parameters(run / "model" / corner / "model_corner.params")
        axis.plot(codes, [1e-6 / params[f"fclk_period_{code}"] for code in codes], marker=".", label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("FCLK (MHz)")
    axis.set_title(f"FCLK per trim code, model block runs on transistors, {label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "fclk_codes.png", dpi=90)
    plt.close(figure)


def trajectory(run, out, label):
    times, sums, codes = [], [], []
    for line in (run / "model" / "tt" / "model.log").read_text().splitlines():
        if line.startswith("trajectory:"):
            words = line.split()
            times.append(float(words[1]) * 1e-3)
            sums.append(float(words[4]))
            codes.append(int(words[6]))
    if not times:
        raise SystemExit("no trajectory lines in the tt model log")
    ratio = np.array(sums) / (1.128 * 256)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.step(times, codes, where="post")
    top.set_ylabel("trim code")
    top.set_title(f"Calibration and tracking at tt, model with the RTL, {label}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(times, ratio, marker=".", linestyle="none")
    for level, style in ((3.0, "-"), (2.5, ":"), (3.5, ":")):
        bottom.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    bottom.set_ylabel("window estimate (fast periods)")
    bottom.set_xlabel("time after enable (ms), search, then tracking")
    bottom.set_xscale("log")
    bottom.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "calibration_tt.png", dpi=90)
    plt.close(figure)


def bit_statistics(run, out, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    raw_bits = load_bench("model").RAW_BITS
    ones = []
    xor_ones = []
    for corner in CORNERS:
        # Take the raw rows' bits, the first of the run's passed raw bits
        folder = run / "model" / corner
        record = bits.read_bit_record(folder / "model_bits.txt")[:raw_bits]
        ones.append(bits.ones_fraction(record))
        xor_ones.append(bits.ones_fraction(bits.read_bit_record(folder / "model_output_bits.txt", "output")))
        if corner == "tt":
            signed = record.astype(float) - record.mean()
            lags = np.arange(1, 17)
            correlation = [np.dot(signed[:-lag], signed[lag:]) / np.dot(signed, signed) for lag in lags]
            bound = 3 / np.sqrt(record.size)
    place = np.arange(len(CORNERS))
    left.bar(place - 0.2, ones, width=0.4, label="raw")
    left.bar(place + 0.2, xor_ones, width=0.4, label="XOR-2")
    left.set_xticks(place, CORNERS)
    left.legend(fontsize=7)
    left.axhline(0.49, color="grey", linestyle=":")
    left.axhline(0.51, color="grey", linestyle=":")
    left.set_ylim(0.485, 0.515)
    left.set_ylabel("ones fraction, 2^17 bits")
    left.tick_params(axis="x", labelsize=7)
    right.bar(lags, correlation)
    right.axhline(bound, color="grey", linestyle=":")
    right.axhline(-bound, color="grey", linestyle=":")
    right.set_xlabel("lag (raw bits), tt")
    right.set_ylabel("autocorrelation")
    figure.suptitle(f"Bits after ready, model, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "raw_bits.png", dpi=90)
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
    print("writing fclk_codes.png")
    fclk_codes(run, out, args.label)
    print("writing calibration_tt.png")
    trajectory(run, out, args.label)
    print("writing raw_bits.png")
    bit_statistics(run, out, args.label)


if __name__ == "__main__":
    main()
