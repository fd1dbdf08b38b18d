#!/usr/bin/env python3
"""Slow-clock jitter from the .noise spectrum on Cint"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.noise import jitter_estimate, period_sigma  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402
from meas.run import RunError, run_decks  # noqa: E402
from meas.wave import edges  # noqa: E402

VREF = 0.9
WINDOW_FRACTION = 0.7
# The period creeps by 0.6 % over the first five periods after the hold
# release while the Cc/Rb coupling settles, and stays within 0.05 % after
SKIP_PERIODS = 5
MIN_PERIODS = 5
# The transient stops on this rising sclk edge: five periods skipped, then six
# periods and at least ten ramps measured
STOP_EDGE = SKIP_PERIODS + MIN_PERIODS + 2
# Gear with reltol 1e-4, chgtol 1e-16 and a 2 ns cap, as in the slow bench.
# The hold flops' latch nodes hold less charge than the default chgtol, so
# without it a coarse step can carry a latch across its trip point. The flops
# see only the first two sclk edges, because their clock is gated off once
# hold is released. With a 5 ns cap a latch still flipped, without a clock
# edge, in 2 of 60 mismatch samples as the comparator switched; the 2 ns cap
# kept it in all 100 runs of both benches and gives the 1 ns figures within
# 0.05 % (runs/bench_time.md).
TRAN_CAP = 2e-9
STEP_OPTIONS = (
    "* gear, reltol 1e-4, chgtol 1e-16 and the cap TRAN_CAP of benches/jitter.py,",
    "* which keep the hold flops' latches (runs/bench_time.md)",
    ".options method=gear reltol=1e-4 chgtol=1e-16",
)
# Only a run that never reaches STOP_EDGE runs this long: a first edge 30 us
# after the enable at 1 us and a 150 kHz clock, the limits, reach it by 105 us
TRAN_STOP = 110e-6
CELL_PREFIXES = ("xbias.", "xamp.", "xpump.", "xcomp.")
# The diode on the unused ring bias and the sclk loads outside slow_osc, as in the slow bench
RING_LOAD = ("Xring_load ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 "
             "pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1")
SCLK_LOADS = (
    "Xsampler sclk fclk_tie vss vss vdd_bench vdd_bench raw sky130_fd_sc_hd__dfxtp_1",
    "Xlogic sclk sync_d vss vss vdd_bench vdd_bench sync_q sky130_fd_sc_hd__dfxtp_1",
    "Vfclk fclk_tie 0 0",
    "Vsync sync_d 0 0",
    "Cwire_sclk_out sclk vss 10f",
)
AMPLIFIER = ("xamp", "noise_amp")
DIVIDER_NET = "tap"

class BenchError(RuntimeError):
    pass


def log(message):
    print(f"jitter: {message}", flush=True)


def environment():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment is incomplete ({error})") from None
    return work, header, netlist, vdd


def common_lines(title, header, netlist, vdd):
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'slow_osc.spice'}",
        "",
        "* supplies and bench sources",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbench vdd_bench 0 {vdd}",
        f"Vref_src vref_src 0 {VREF} ac 1",
        "Rref vref_src vref 1k",
        "Iibias vdd_bench ibias 5u",
        "Ribias vdd_bench ibias 10meg",
        "",
        "* enable from the deck's enable_drive through a kit buffer on the bench supply",
        "Xenable enable_drive vss vss vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_2",
        "",
        "* bias with a diode on the unused ring output",
        "Xbias vdd vss ibias enable ib_amp ib_pump ib_comp ib_ring bias",
        RING_LOAD,
    ]


def split_block_lines():
    """Noise path, pump and comparator of slow_osc placed apart, hold and loads as in slow_osc.

    The deck drives dn itself.
    """
    return [
        "* hold through a kit buffer",
        "Vhold hold_drive 0 0",
        "Xhold hold_drive vss vss vdd vdd hold sky130_fd_sc_hd__buf_2",
        "",
        "* noise path, pump steered by the bench, comparator on vint",
        "Xamp vdd vss vref ib_amp hold tia_out tia_out vint noise_amp",
        "Xpump vdd vss ib_pump dn enable vint chargepump",
        "Xcomp vdd vss ib_comp vref vint comp_out enable comparator",
        "",
        "* comparator load of slow_osc: the pump's direction input and the sclk buffer",
        "Xload_pump vdd vss load_bias comp_out enable load_vint chargepump",
        "Rload_bias vdd load_bias 10meg",
        f"Vload_vint load_vint 0 {VREF}",
        "Xsbuf comp_out vss vss vdd vdd sclk sky130_fd_sc_hd__buf_2",
        "",
        "* sclk loads: the sampler and the logic's first flop. The bench drives hold, so the",
        "* hold flops' clock gate is left out with its clock pin (2.12 um of gate at L 0.15 um);",
        "* with the gate, or two flops in its place, the model's triangle at ff_cold did not",
        "* settle to 0.05 % within its run (doc/failures.rst). The transient deck runs",
        "* slow_osc with the gate.",
        *SCLK_LOADS,
        "",
        "* wire loads of slow_osc",
        "Cwire_vint vint vss 5f",
        "Cwire_dir comp_out vss 5f",
        "Cwire_tia tia_out vss 3f",
        "Cwire_hold hold vss 3f",
        "Cwire_osc_sclk sclk vss 5f",
    ]


def slow_osc_body():
    """Lines of the slow oscillator subcircuit, without its .subckt and .ends lines."""
    lines = (ROOT / "spice" / "slow_osc.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt slow_osc"))
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    body = lines[start + 1:end]
    if any(line.lower().startswith((".subckt", ".include")) for line in body):
        raise BenchError("slow_osc.spice must hold one flat subcircuit")
    return body


def transient_deck(work, header, netlist, vdd):
    lines = common_lines("jitter transient: whole slow oscillator from enable", header, netlist, vdd)
    counter = [f"aedge{k} {'d_high' if k == 1 else f'd_edge{k - 1}'} d_count_clk NULL NULL d_edge{k} NULL edge_flop"
               for k in range(1, STOP_EDGE + 1)]
    lines += [
        f"Venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})",
        "Xslow vdd vss vref enable ib_amp ib_pump ib_comp sclk slow_osc",
        "",
        "* sclk loads: the sampler and the logic's first flop",
        *SCLK_LOADS,
        "",
        f"* Count {STOP_EDGE} rising sclk edges for the stop below: the hold release on",
        "* the second, the settling after it, then the periods and ramps that are measured",
        f".model edge_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        ".model edge_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)",
        ".model edge_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        "aedge_in [sclk vdd] [d_count_clk d_high] edge_in",
        *counter,
        f"aedge_done [d_edge{STOP_EDGE}] [done] edge_out",
        "",
        *STEP_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "* keep the analog trtol of 7, which ngspice lowers to 1 for XSPICE devices",
        "set xtrtol=7",
        "save v(sclk) v(xslow.vint) v(xslow.hold) v(done)",
        "stop when v(done) > 0.5",
        f"tran 1n {TRAN_STOP * 1e6:g}u 0 {TRAN_CAP * 1e9:g}n",
        f"write {work / 'tran.raw'} v(sclk) v(xslow.vint) v(xslow.hold)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(work, header, netlist, vdd):
    lines = common_lines("jitter noise: open noise path held at vref", header, netlist, vdd)
    lines += [
        f"Venable enable_drive 0 {vdd}",
        "",
        "* pump direction through a kit buffer, sourcing at first",
        "Vdn dn_drive 0 0",
        "Xdn dn_drive vss vss vdd vdd dn sky130_fd_sc_hd__buf_2",
        "",
        *split_block_lines(),
        ".nodeset v(comp_out)=0",
        "",
        "* hold vint at the triangle centre",
        "Lhold vint vref_src 1k",
        "",
        "* KLU gives wrong .noise results",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* pump current from both pump states",
        "op",
        "let tia_offset_mv = (v(tia_out) - v(vref))*1000",
        "let current_up = i(lhold)",
        "echo \"op_tia_offset_mv = $&tia_offset_mv\"",
        "echo \"op_current_up = $&current_up\"",
        f"alter vdn dc = {vdd}",
        "op",
        "let current_down = i(lhold)",
        "echo \"op_current_down = $&current_down\"",
        "alter vdn dc = 0",
        "",
        "* spectra at vint, tia_out and the OTA input",
        "noise v(vint) vref_src dec 40 100 100meg 1",
        "setplot previous",
        f"write {work / 'noise_vint.raw'}",
        "noise v(tia_out) vref_src dec 40 100 100meg 1",
        "setplot previous",
        f"write {work / 'noise_tia.raw'}",
        "noise v(xamp.ota_in) vref_src dec 40 100 100meg 1",
        "setplot previous",
        f"write {work / 'noise_ota.raw'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the noise run printed no single value for {name}")
    return float(found[0])


def spectral_plot(path):
    for plot in read_raw(path):
        if "frequency" in plot.vectors and any(key.startswith("onoise") for key in plot.vectors):
            return plot
    raise BenchError(f"{path} holds no noise spectrum")


def contributions(plot):
    """Leaf noise sources of the cells, split into thermal and flicker."""
    thermal, flicker = [], []
    for key, vector in plot.vectors.items():
        if not key.startswith(("onoise.", "onoise_")) or key == "onoise_spectrum":
            continue
        path = key[len("onoise."):]
        if path[1:2] == ".":
            path = path[2:]
        if not path.startswith(CELL_PREFIXES):
            continue
        density2 = np.abs(vector) ** 2
        if key.startswith("onoise_"):
            # resistor sources end in _thermal or _1overf, the bare name is their sum
            if key.endswith("_thermal"):
                thermal.append(density2)
            elif key.endswith("_1overf"):
                flicker.append(density2)
            continue
        # Take channel and terminal-resistance noise of a transistor as thermal and leave out its gate
        # shot noise (.igs, .igd, .igb) and its bare name, which is the sum of the others.
        leaf = key.rsplit(".", 1)[-1]
        if leaf == "1overf":
            flicker.append(density2)
        elif leaf in ("id", "rd", "rs", "rg") or leaf.startswith("rb"):
            thermal.append(density2)
    if not thermal:
        raise BenchError("no thermal noise contribution of the cells was found")
    total = np.abs(plot["onoise_spectrum"]) ** 2
    return np.sum(thermal, axis=0), (np.sum(flicker, axis=0) if flicker else np.zeros_like(total)), total


def net_resistors(text, cell, net):
    """Lower-case names of the res_high_po devices with a terminal on net inside subcircuit cell."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names = []
    inside = False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            models = [index for index, word in enumerate(words) if "res_high_po" in word]
            if models and net in words[1:models[0]]:
                names.append(words[0])
    if not names:
        raise BenchError(f"no res_high_po device on net {net} in subcircuit {cell}")
    return names


def divider_resistors(netlist):
    """Noise-source prefixes of the divider resistors in the netlist under simulation."""
    instance, cell = AMPLIFIER
    names = net_resistors(Path(netlist).read_text(errors="replace"), cell, DIVIDER_NET)
    log(f"divider resistors on {DIVIDER_NET}: {', '.join(names)}")
    return [f"{instance}.{name}." for name in names]


def divider_density(plot, resistors):
    keys = [key for key in plot.vectors
            if key.startswith(tuple("onoise_r." + name for name in resistors)) and key.endswith("_thermal")]
    if not keys:
        raise BenchError(f"no thermal noise of the divider resistors {', '.join(resistors)} in plot {plot.name}")
    return np.sqrt(np.sum([np.abs(plot[key]) ** 2 for key in keys], axis=0))


def falling_corner(freq, response, reference):
    """First frequency above the peak where response falls below reference / sqrt(2)."""
    level = reference / np.sqrt(2)
    start = int(np.argmax(response))
    below = np.nonzero(response[start:] < level)[0]
    if below.size == 0:
        raise BenchError("the response never falls 3 dB inside the sweep")
    k = start + below[0]
    return float(np.exp(np.interp(np.log(level), np.log(response[[k, k - 1]]), np.log(freq[[k, k - 1]]))))


def rising_corner(freq, response, reference):
    """Last frequency below the plateau where response rises through reference / sqrt(2)."""
    level = reference / np.sqrt(2)
    below = np.nonzero(response < level)[0]
    if below.size == 0 or below[0] != 0:
        raise BenchError("the high-pass corner lies outside the sweep")
    k = below[-1]
    return float(np.exp(np.interp(np.log(level), np.log(response[[k, k + 1]]), np.log(freq[[k, k + 1]]))))


def check_hold(time, hold, level, released):
    """Raise if hold rises again after released, which only hold flops that lost their state can do."""
    returns = edges(time, hold, level, rising=True)
    returns = returns[returns > released]
    if returns.size:
        raise BenchError(f"hold rose again {returns.size} times, first at {returns[0] * 1e6:.2f} us, "
                         "so the hold flops lost their state")


def transient_figures(path):
    plots = read_raw(path)
    plot = plots[0]
    time = np.real(plot["time"])
    sclk = np.real(plot["v(sclk)"])
    vint = np.real(plot["v(xslow.vint)"])

    # frequency from the rising slow-clock edges
    level = 0.5 * (np.max(sclk) + np.min(sclk))
    rise = edges(time, sclk, level, rising=True)
    if rise.size < SKIP_PERIODS + MIN_PERIODS + 1:
        raise BenchError(f"only {rise.size} rising sclk edges in the transient, "
                         f"{SKIP_PERIODS + MIN_PERIODS + 1} are needed")
    used = rise[SKIP_PERIODS:]
    fs = (used.size - 1) / (used[-1] - used[0])

    # Refuse a run whose hold came back after its release on the second edge
    check_hold(time, np.real(plot["v(xslow.hold)"]), level, rise[1])

    # Take the ramp window from the triangle itself, because comparator offset under mismatch
    # can move both thresholds by tens of millivolts away from vref.
    start = used[0]
    settled = vint[time >= start]
    bottom, top = np.min(settled), np.max(settled)
    centre = 0.5 * (top + bottom)
    half = WINDOW_FRACTION * 0.5 * (top - bottom)
    low, high = centre - half, centre + half
    slopes = []
    for rising in (True, False):
        first = edges(time, vint, low if rising else high, rising=rising)
        second = edges(time, vint, high if rising else low, rising=rising)
        first = first[first >= start]
        for t0 in first:
            later = second[second > t0]
            if later.size:
                slopes.append((high - low) / (later[0] - t0))
    if len(slopes) < 2 * MIN_PERIODS:
        raise BenchError(f"only {len(slopes)} clean ramps between {low:.3f} and {high:.3f} V")
    return fs, float(np.mean(slopes)), used.size - 1


def main():
    work, header, netlist, vdd = environment()
    work.mkdir(parents=True, exist_ok=True)
    resistors = divider_resistors(netlist)
    if not (ROOT / "spice" / "slow_osc.spice").is_file():
        raise BenchError("spice/slow_osc.spice is missing")

    # run the transient and the noise decks side by side
    runs = run_decks(work, {
        "tran": transient_deck(work, header, netlist, vdd),
        "noise": noise_deck(work, header, netlist, vdd),
    }, progress=log)

    # slow-clock frequency and triangle slope
    log("reading the transient")
    fs, slope, periods = transient_figures(work / "tran.raw")
    log(f"{periods} periods measured")

    # operating point
    noise_log = runs["noise"].log
    tia_offset_mv = echoed(noise_log, "op_tia_offset_mv")
    current_up = echoed(noise_log, "op_current_up")
    current_down = echoed(noise_log, "op_current_down")
    ich = 0.5 * (current_up - current_down)
    vint_dc = 0.5 * (current_up + current_down)
    if ich <= 0:
        raise BenchError(f"the pump current from the operating points is not positive ({ich:g} A)")

    # spectra
    log("reading the noise spectra")
    vint_plot = spectral_plot(work / "noise_vint.raw")
    tia_plot = spectral_plot(work / "noise_tia.raw")
    ota_plot = spectral_plot(work / "noise_ota.raw")
    freq = np.real(vint_plot["frequency"])
    thermal2, flicker2, total2 = contributions(vint_plot)
    if np.any(thermal2 + flicker2 > total2 * (1 + 1e-6)):
        raise BenchError("the noise contributions add up to more than the total")

    sigma = jitter_estimate(freq, np.sqrt(thermal2), fs, slope)
    flicker = jitter_estimate(freq, np.sqrt(flicker2), fs, slope)
    period = period_sigma(freq, np.sqrt(thermal2), fs, slope)

    # closed-loop bandwidth, tap to tia_out, from the divider resistor's own noise
    tia_divider = divider_density(tia_plot, resistors)
    loop_bw = falling_corner(freq, tia_divider, tia_divider[0])

    # Cc/Rb high-pass from the same source seen at the OTA input
    ota_divider = divider_density(ota_plot, resistors)
    coupling = ota_divider / tia_divider
    plateau_band = (freq > 5 * fs) & (freq < 20 * fs)
    plateau = float(np.median(coupling[plateau_band]))
    highpass = rising_corner(freq, coupling, plateau)

    # OTA transconductance over the pump current, with Cint from the slope
    vint_divider = divider_density(vint_plot, resistors)
    band = (freq > fs) & (freq < 2 * fs)
    gm_over_ich = float(np.median(vint_divider[band] / ota_divider[band] * 2 * np.pi * freq[band])) / slope

    figures = {
        "sigma_ns": sigma * 1e9,
        "flicker_ns": flicker * 1e9,
        "period_sigma_ns": period * 1e9,
        "fs_khz": fs / 1e3,
        "slope_v_per_us": slope / 1e6,
        "loop_bw_khz": loop_bw / 1e3,
        "highpass_khz": highpass / 1e3,
        "tia_offset_mv": tia_offset_mv,
        "gm_over_ich": gm_over_ich,
        "ich_ua": ich * 1e6,
        "vint_dc_na": vint_dc * 1e9,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, RawFileError, ValueError, OSError) as error:
        print(f"jitter: error: {error}", file=sys.stderr)
        sys.exit(1)
