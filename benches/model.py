#!/usr/bin/env python3
"""Real-number model from block runs"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jitter import (STEP_OPTIONS, TRAN_CAP, VREF, WINDOW_FRACTION,  # noqa: E402
                    BenchError, check_hold, common_lines, contributions, environment, spectral_plot,
                    split_block_lines)
from meas import bits  # noqa: E402
from meas.noise import period_sigma  # noqa: E402
from meas.raw import RawFileError, read_raw  # noqa: E402
from meas.run import RunError, run_decks  # noqa: E402
from meas.triangle import triangle_cycles, triangle_period, trip_point, window_slope  # noqa: E402
from meas.wave import WaveformError, duty, edges, frequency  # noqa: E402

CODES = 32

# Trip points from DC sweeps of vint that start outside the window on either side
SWEEP_LOW = VREF - 0.2
SWEEP_HIGH = VREF + 0.2
SWEEP_STEP = 0.2e-3

# The bench reverses the pump this far beyond each trip point, so the
# comparator has switched at the real slope before the pump turns
REVERSAL_MARGIN = 0.012

# Stop the triangle on its sixth top reversal. The Cc/Rb coupling of the
# noise path to vint settles over about four periods from the start at vref,
# and the last two whole periods must agree.
TRIANGLE_TOPS = 6
TRIANGLE_CAP = 10e-9
TRIANGLE_STOP = 60e-6
SETTLED_PERIOD = 5e-4

# FCLK over rises 3 to 7, the run stopped on the 7th. At ss_cold rises 3 to 7
# give the same frequency as the fast bench's rises 3 to 13 within 0.005 %
# and the same duty within 0.002 points, in about half the steps.
FCLK_SKIP = 2
FCLK_PERIODS = 4
FCLK_STOP_EDGE = FCLK_SKIP + FCLK_PERIODS + 1

# The transistor oscillator releases hold on the second rising sclk edge and
# its period creeps by 0.6 % over the next five periods, so the mean is taken
# over rises 7 to 9 and the run stops on the ninth
OSCILLATOR_FIRST = 7
OSCILLATOR_STOP_EDGE = 9
OSCILLATOR_CREEP = 2e-3
OSCILLATOR_STOP = 90e-6

# The bias cell feeds the ring, with the slow blocks' input diodes on its other
# outputs. It is enabled from the operating point, as in the fast bench.
BIAS_FOR_RING = (
    "* ring bias from the bias cell, enabled from the start, slow-block input diodes on its other outputs",
    "Xben_bias bias_en_src vss vss vdd vdd bias_enable sky130_fd_sc_hd__buf_2",
    "Xbias vdd vss ibias bias_enable ib_amp ib_pump ib_comp ib_ring bias",
    "Xdiode_amp ib_amp ib_amp vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 "
    "nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1",
    "Xdiode_pump ib_pump ib_pump vss vss sky130_fd_pr__nfet_01v8 L=16 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 "
    "nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1",
    "Xdiode_comp ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 L=8 W=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 "
    "nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1",
)

DRIFT_CONDITIONS = (("cold", -40.0, 1.62), ("hot", 125.0, 1.98))
MODEL_SEED = 1

# The logic runs in XOR-2, so each output bit takes two passed raw bits. The
# record holds 2^17 output bits, and the raw rows take its first 2^17 raw bits.
FOLD = 2
MODEL_BITS = 131072
RAW_BITS = 131072
DRIFT_BITS = 16384
DRIFT_AFTER = 4096

# Statistical tests on the bits: SP 800-22 block frequency over blocks of
# 128 bits and the serial test over 3-bit patterns, the smaller of its two
# p-values
BLOCK_BITS = 128
SERIAL_LENGTH = 3

# The further seeds run only the 2^17 raw bits of the raw rows, two at a time
SEED_BITS = RAW_BITS // FOLD
SEED_JOBS = 2

# The model refuses a parameter file without this last line
PARAMETERS_END = "end"
MODEL_SOURCES = ("rtl/davtrng_ctrl.sv", "rtl/davtrng_health.sv", "rtl/davtrng_xor.sv", "rtl/davtrng_logic.sv",
                 "model/davtrng_macro.sv", "model/tb/davtrng_model_tb.sv")


def log(message):
    print(f"model: {message}", flush=True)


def fclk_tstop(code):
    # Only a run that never reaches its stop edge runs this long
    return 20e-9 + FCLK_STOP_EDGE / (0.4 * (8e6 + 0.85e6 * code))


def bit_values(code):
    return [(code >> bit) & 1 for bit in range(5)]


# Decks

def slow_circuit_lines(header, netlist, vdd):
    lines = common_lines("model blocks: trip points, triangle and noise of the slow oscillator",
                         header, netlist, vdd)
    lines += [
        "Benable enable_drive 0 v = v(vdd_bench)",
        "",
        *split_block_lines(),
        "",
        "* Hold vint through 1 kH for the sweeps and the noise run. The transient",
        "* opens it by raising Rhold, so the inductor carries no current.",
        "Lhold vint hold_mid 1k",
        "Rhold hold_mid hold_src 1",
        f"Vhold_src hold_src 0 {VREF}",
        ".nodeset v(comp_out)=0",
        f".ic v(vint)={VREF}",
        "",
        "* Bench direction control: reverse the pump when vint passes a level",
        "* beyond each trip point, and drive its input through a kit buffer",
        "Vtop top_level 0 5",
        "Vbottom bottom_level 0 -5",
        "Babove_top above_top 0 v = v(vint) - v(top_level)",
        "Babove_bottom above_bottom 0 v = v(vint) - v(bottom_level)",
        ".model level_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)",
        f".model logic_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        ".model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p input_load=1f)",
        ".model bench_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model bench_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=1f)",
        "alevels [above_top above_bottom] [d_top d_above_bottom] level_in",
        "aconstants [vss vdd] [d_low d_high] logic_in",
        "abelow d_above_bottom d_below bench_inverter",
        "adirection d_low d_low d_top d_below d_down NULL bench_flop",
        "adirection_out [d_down] [direction] logic_out",
        "Bdirection direction_src 0 v = v(direction)*v(vdd)",
        "Xdirection direction_src vss vss vdd vdd dn sky130_fd_sc_hd__buf_2",
        "",
        f"* count {TRIANGLE_TOPS} top reversals for the stop",
    ]
    lines += [f"atop{k} {'d_high' if k == 1 else f'd_top{k - 1}'} d_top NULL NULL d_top{k} NULL bench_flop"
              for k in range(1, TRIANGLE_TOPS + 1)]
    lines += [
        f"atop_done [d_top{TRIANGLE_TOPS}] [done] logic_out",
        "",
        "* KLU gives wrong .noise results",
        ".option sparse",
        ".options method=gear reltol=1e-4 noinit",
    ]
    return lines


def slow_control(work, tag, condition_vdd, temp):
    half = 0.5 * condition_vdd
    lines = [f"* {tag}: trip points, noise and triangle"]
    if temp is not None:
        lines += [f"option temp={temp:g}", f"alter vdd dc = {condition_vdd:g}", f"alter vbench dc = {condition_vdd:g}"]
    lines += [
        "delete all",
        "alter rhold = 1",
        "alter vtop dc = 5",
        "alter vbottom dc = -5",
        f"alter vhold_src dc = {VREF}",
    ]
    for name, start, stop, step, edge, offset in (
            ("up", SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP, "rise", f"+ {REVERSAL_MARGIN:g}"),
            ("down", SWEEP_HIGH, SWEEP_LOW, -SWEEP_STEP, "fall", f"- {REVERSAL_MARGIN:g}")):
        variable = "top_level" if name == "up" else "bottom_level"
        lines += [
            "save v(vint) v(comp_out)",
            f"dc vhold_src {start:g} {stop:g} {step:g}",
            f"write {work / f'sweep_{name}_{tag}.raw'} v(vint) v(comp_out)",
            "let trip = -1",
            f"meas dc trip when v(comp_out)={half:g} {edge}=1",
            "if trip < 0",
            f"  echo \"model: error: the comparator output never crossed in the {name} sweep ({tag})\"",
            "  quit 1",
            "end",
            f"let level = trip {offset}",
            f"set {variable} = \"$&level\"",
        ]
    lines += [
        "save all",
        "noise v(vint) vref_src dec 40 100 100meg 1",
        "setplot previous",
        f"write {work / f'noise_{tag}.raw'}",
        "alter rhold = 1e15",
        "alter vtop dc = $top_level",
        "alter vbottom dc = $bottom_level",
        "delete all",
        "save v(vint) v(dn) v(comp_out) v(done)",
        "stop when v(done) > 0.5",
        f"tran 1n {TRIANGLE_STOP * 1e6:g}u 0 {TRIANGLE_CAP * 1e9:g}n",
        f"write {work / f'triangle_{tag}.raw'} v(vint) v(dn) v(comp_out)",
        "",
    ]
    return lines


def fast_circuit(header, netlist, vdd):
    counter = [f"acount{k} {'d_high' if k == 1 else f'rise{k - 1}'} d_fclk NULL NULL rise{k} NULL count_flop"
               for k in range(1, FCLK_STOP_EDGE + 1)]
    trims = []
    for bit in range(5):
        trims += [
            f"Vt{bit} t{bit}_bit 0 0",
            f"Bt{bit} t{bit}_src 0 v = v(t{bit}_bit)*v(vdd)",
            f"Xbt{bit} t{bit}_src vss vss vdd vdd trim{bit} sky130_fd_sc_hd__buf_2",
        ]
    lines = [
        "* model blocks: fast oscillator per trim code",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'fast_osc.spice'}",
        "",
        "* supplies and bias current with its source resistance",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vbench vdd_bench 0 {vdd}",
        "Ibias_src vdd_bench ibias 5u",
        "Rbias_src vdd_bench ibias 10meg",
        "",
        "* enable edge and trim bits through kit buffers, scaled to the supply",
        "Ven en_ramp 0 pwl(0 0 5n 0 7n 1)",
        "Ben en_src 0 v = v(en_ramp)*v(vdd)",
        "Xben en_src vss vss vdd vdd enable sky130_fd_sc_hd__buf_2",
        "Bbias_en bias_en_src 0 v = v(vdd)",
        *trims,
        "",
        *BIAS_FOR_RING,
        "",
        "Xdut vdd vss ib_ring enable trim0 trim1 trim2 trim3 trim4 fclk fast_osc",
        "",
        "* fclk load: sampler D pin and the logic clock buffer",
        "Xsample vss fclk vss vss vdd vdd sampled sky130_fd_sc_hd__dfxtp_1",
        "Xclkbuf fclk vss vss vdd vdd fclk_logic sky130_fd_sc_hd__clkbuf_1",
        "Clogic fclk_logic 0 20f",
        "",
        f"* count {FCLK_STOP_EDGE} rising fclk edges for the stop",
        f".model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        ".model to_stop dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)",
        ".model count_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        "afclk [fclk vdd] [d_fclk d_high] to_logic",
        *counter,
        f"adone [rise{FCLK_STOP_EDGE}] [done] to_stop",
        "",
        "* reltol 1e-4 and a 200 ps cap as in the fast bench (runs/bench_time.md)",
        ".options reltol=1e-4 noinit",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fast_control(work, tag, condition_vdd, temp):
    # Keep the plots, because after 'destroy all' the XSPICE counters never
    # count again, and name the saved vectors after 'delete all', which
    # deletes the save list with the stop
    lines = [f"* {tag}: FCLK at every trim code"]
    if temp is not None:
        lines += [f"option temp={temp:g}", f"alter vdd dc = {condition_vdd:g}", f"alter vbench dc = {condition_vdd:g}"]
    for code in range(CODES):
        lines += [f"alter vt{bit} dc = {value}" for bit, value in enumerate(bit_values(code))]
        lines += [
            "delete all",
            "save v(fclk) v(done)",
            "stop when v(done) > 0.5",
            f"tran 50p {fclk_tstop(code) * 1e9:.3f}n 0 200p",
            f"write {work / f'fclk_{tag}_{code:02d}.raw'} v(fclk)",
        ]
    return lines + [""]


def blocks_deck(work, header, netlist, vdd, conditions):
    """Both block circuits in one ngspice process: the slow blocks, then the fast oscillator.

    The fast circuit is sourced as a second circuit rather than placed beside
    the slow blocks, because an unpowered circuit still costs its full device
    evaluation at every time point of the 32 FCLK runs.
    """
    lines = slow_circuit_lines(header, netlist, vdd)
    lines += ["", ".control", "set num_threads=1",
              "* keep the analog trtol of 7, which ngspice lowers to 1 for XSPICE devices",
              "set xtrtol=7", "rusage time", ""]
    for tag, temp, condition_vdd in conditions:
        lines += slow_control(work, tag, condition_vdd, temp)
    lines += ["rusage time", f"source {work / 'fast.cir'}", "set num_threads=1",
              "rusage time", ""]
    for tag, temp, condition_vdd in conditions:
        lines += fast_control(work, tag, condition_vdd, temp)
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator_deck(work, header, netlist, vdd):
    counter = [f"acount{k} {'d_high' if k == 1 else f'edge{k - 1}'} d_sclk NULL NULL edge{k} NULL count_flop"
               for k in range(1, OSCILLATOR_STOP_EDGE + 1)]
    lines = [
        "* model comparison: transistor slow oscillator from enable",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'slow_osc.spice'}",
        "",
        "* supplies, bias current and reference through real source impedances",
        f"Vdut vdd 0 {vdd}",
        f"Vbench vdd_bench 0 {vdd}",
        "Ibias_src vdd_bench ibias 5u",
        "Rbias_src vdd_bench ibias 10meg",
        f"Vref_src vref_bench 0 {VREF}",
        "Rref_src vref_bench vref 1k",
        "",
        "* enable with a real edge",
        f"Venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})",
        "Xenable enable_drive 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_2",
        "",
        "Xbias vdd 0 ibias enable ib_amp ib_pump ib_comp ib_ring bias",
        "Xslow vdd 0 vref enable ib_amp ib_pump ib_comp sclk slow_osc",
        "",
        "* ring bias load and sclk loads as in the slow bench",
        "Xring_load ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 "
        "ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1",
        "Xsampler sclk fclk_tie 0 0 vdd_bench vdd_bench raw sky130_fd_sc_hd__dfxtp_1",
        "Xlogic sclk sync_d 0 0 vdd_bench vdd_bench sync_q sky130_fd_sc_hd__dfxtp_1",
        "Vfclk fclk_tie 0 0",
        "Vsync sync_d 0 0",
        "Cwire_sclk sclk 0 10f",
        "",
        f"* count {OSCILLATOR_STOP_EDGE} rising sclk edges for the stop",
        f".model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)",
        ".model to_stop dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p input_load=1f)",
        ".model count_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        "asclk [sclk vdd] [d_sclk d_high] to_logic",
        *counter,
        f"adone [edge{OSCILLATOR_STOP_EDGE}] [done] to_stop",
        "",
        *STEP_OPTIONS,
        ".options noinit",
        "",
        ".control",
        "set num_threads=1",
        "* keep the analog trtol of 7, which ngspice lowers to 1 for XSPICE devices",
        "set xtrtol=7",
        "save v(sclk) v(xslow.hold) v(done)",
        "stop when v(done) > 0.5",
        f"tran 1n {OSCILLATOR_STOP * 1e6:g}u 0 {TRAN_CAP * 1e9:g}n",
        f"write {work / 'oscillator.raw'} v(sclk) v(xslow.hold)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Runs

def first_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise BenchError(f"{path} holds {len(plots)} plots, one expected")
    return plots[0]


def sweep_trips(work, tag, level):
    trips = {}
    for name, rising in (("up", True), ("down", False)):
        plot = first_plot(work / f"sweep_{name}_{tag}.raw")
        trips[name] = trip_point(np.real(plot["v(vint)"]), np.real(plot["v(comp_out)"]), level, rising)
    return trips["up"], trips["down"]


def triangle_figures(work, tag, level, vth_high, vth_low):
    """Slopes and delays of the last whole period, after checking that the triangle has settled."""
    plot = first_plot(work / f"triangle_{tag}.raw")
    time = np.real(plot["time"])
    vint = np.real(plot["v(vint)"])
    cycles = triangle_cycles(time, vint, np.real(plot["v(dn)"]), np.real(plot["v(comp_out)"]),
                             vth_high, vth_low, level)
    if len(cycles) < 2:
        raise BenchError(f"{len(cycles)} whole triangle periods at {tag}, two needed")
    periods = [triangle_period(vth_high, vth_low, cycle.slope_up, cycle.slope_down, cycle.delay_high,
                               cycle.delay_low) for cycle in cycles[-2:]]
    if abs(periods[1] / periods[0] - 1) > SETTLED_PERIOD:
        raise BenchError(f"the triangle at {tag} has not settled: its last two periods are "
                         f"{periods[0] * 1e9:.2f} and {periods[1] * 1e9:.2f} ns")
    last = cycles[-1]

    # Slope for the noise as the jitter bench takes it, over the middle of the triangle's own span
    top = vth_high + last.slope_up * last.delay_high
    bottom = vth_low - last.slope_down * last.delay_low
    last.window_slope = window_slope(time, vint, last.start, last.end, bottom, top, WINDOW_FRACTION)
    return last


def noise_period_sigma(work, tag, fs, slope):
    plot = spectral_plot(work / f"noise_{tag}.raw")
    freq = np.real(plot["frequency"])
    thermal2, flicker2, total2 = contributions(plot)
    if np.any(thermal2 + flicker2 > total2 * (1 + 1e-6)):
        raise BenchError(f"the noise contributions at {tag} add up to more than the total")
    return period_sigma(freq, np.sqrt(thermal2), fs, slope)


def fclk_table(work, tag, level):
    periods, duties = [], []
    for code in range(CODES):
        plot = first_plot(work / f"fclk_{tag}_{code:02d}.raw")
        time = np.real(plot["time"])
        fclk = np.real(plot["v(fclk)"])
        rises = edges(time, fclk, level, rising=True).size
        if rises < FCLK_STOP_EDGE:
            raise BenchError(f"{rises} rising fclk edges at code {code} ({tag}), {FCLK_STOP_EDGE} needed")
        periods.append(1 / frequency(time, fclk, level, skip=FCLK_SKIP, periods=FCLK_PERIODS))
        duties.append(duty(time, fclk, level, skip=FCLK_SKIP, periods=FCLK_PERIODS))
    return np.array(periods), np.array(duties)


def block_parameters(work, tag, level):
    """Model parameters of one temperature and supply from its block runs."""
    vth_high, vth_low = sweep_trips(work, tag, level)
    cycle = triangle_figures(work, tag, level, vth_high, vth_low)
    mean_period = triangle_period(vth_high, vth_low, cycle.slope_up, cycle.slope_down,
                                  cycle.delay_high, cycle.delay_low)
    sigma = noise_period_sigma(work, tag, 1 / mean_period, cycle.window_slope)
    fclk_periods, fclk_duties = fclk_table(work, tag, level)
    params = {
        "vth_high": vth_high,
        "vth_low": vth_low,
        "delay_high": cycle.delay_high,
        "delay_low": cycle.delay_low,
        "slope_up": cycle.slope_up,
        "slope_down": cycle.slope_down,
        "vstart": 0.0,
        "period_sigma": sigma,
    }
    params.update({f"fclk_period_{code}": value for code, value in enumerate(fclk_periods)})
    params.update({f"fclk_duty_{code}": value for code, value in enumerate(fclk_duties)})
    details = {
        "comparator_high": cycle.comparator_high,
        "comparator_low": cycle.comparator_low,
        "reversal_high": cycle.reversal_high,
        "reversal_low": cycle.reversal_low,
        "window_slope": cycle.window_slope,
        "mean_period": mean_period,
    }
    return params, details


def write_parameters(path, params, title):
    lines = [f"# {title}"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    lines.append(PARAMETERS_END)
    path.write_text("\n".join(lines) + "\n")


def oscillator_period(work, level):
    plot = first_plot(work / "oscillator.raw")
    time = np.real(plot["time"])
    rise = edges(time, np.real(plot["v(sclk)"]), level, rising=True)
    if rise.size < OSCILLATOR_STOP_EDGE:
        raise BenchError(f"only {rise.size} rising sclk edges in the transistor run, {OSCILLATOR_STOP_EDGE} needed")
    check_hold(time, np.real(plot["v(xslow.hold)"]), level, rise[1])
    periods = np.diff(rise[OSCILLATOR_FIRST - 1:OSCILLATOR_STOP_EDGE])
    if abs(periods[-1] / periods[0] - 1) > OSCILLATOR_CREEP:
        raise BenchError(f"the transistor period still creeps: {periods[0] * 1e9:.2f} then "
                         f"{periods[-1] * 1e9:.2f} ns")
    return float(np.mean(periods))


def falling_codes(periods):
    """Codes whose FCLK frequency is not above the code below."""
    return [code for code in range(1, len(periods)) if periods[code] >= periods[code - 1]]


def run_model(work, name, params_path, bits_count, drift_path=None, seed=MODEL_SEED, collapse=False):
    """Run the model testbench and return its printed figures and its raw and output records."""
    records = (work / f"{name}_bits.txt", work / f"{name}_output_bits.txt")
    command = ["vvp", "-n", str(work / "model_tb.vvp"), f"+params={params_path}", f"+seed={seed}",
               f"+bits={bits_count}", f"+record={records[0]}", f"+output_record={records[1]}"]
    if drift_path is not None:
        command += [f"+drift_params={drift_path}", f"+drift_after={DRIFT_AFTER}"]
    if collapse:
        command.append("+collapse")
    log(f"running the model ({name}, seed {seed})")
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = re.findall(r"^model: error: .*$", result.stdout + result.stderr, re.MULTILINE)
    if result.returncode != 0 or errors:
        raise BenchError(f"the model run {name} failed ({errors[0] if errors else f'exit code {result.returncode}'}), "
                         f"see {work / (name + '.log')}")
    figures = {}
    for key, value in re.findall(r"^model: (\w+) = (\S+)$", result.stdout, re.MULTILINE):
        if key in figures:
            raise BenchError(f"the model run {name} printed {key} twice")
        figures[key] = float(value)
    return figures, records


def compile_model(work):
    for source in MODEL_SOURCES:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(work / "model_tb.vvp"),
                             *[str(ROOT / source) for source in MODEL_SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the model run {run} printed no {', '.join(missing)}")


def read_records(figures, records, bits_count, run):
    """Raw and output records of a run, each checked for its full length and the output against the raw."""
    need(figures, ("bits_recorded", "output_bits_recorded"), run)
    raw = bits.read_bit_record(records[0], "raw")
    output = bits.read_bit_record(records[1], "output")
    if raw.size != FOLD * bits_count or figures["bits_recorded"] != FOLD * bits_count:
        raise BenchError(f"the model run {run} recorded {raw.size} raw bits, {FOLD * bits_count} asked for")
    if output.size != bits_count or figures["output_bits_recorded"] != bits_count:
        raise BenchError(f"the model run {run} recorded {output.size} output bits, {bits_count} asked for")
    folded = np.bitwise_xor.reduce(raw.reshape(-1, FOLD), axis=1)
    wrong = np.flatnonzero(folded != output)
    if wrong.size:
        raise BenchError(f"the model run {run} sent out {wrong.size} bits unequal to the XOR of their raw pair, "
                         f"the first at output bit {wrong[0]}")
    return raw, output


def bit_figures(values, prefix=""):
    """Entropy estimates and test p-values of a bit record."""
    return {
        f"{prefix}ones_fraction": bits.ones_fraction(values),
        f"{prefix}lag1_abs": abs(bits.lag1(values)),
        f"{prefix}mcv_entropy": bits.mcv_entropy(values),
        f"{prefix}markov_entropy": bits.markov_entropy(values),
        f"{prefix}runs_p": bits.runs_p(values),
        f"{prefix}block_frequency_p": bits.block_frequency_p(values, BLOCK_BITS),
        f"{prefix}serial_p": min(bits.serial_p(values, SERIAL_LENGTH)),
    }


def seed_figures(work, params_path, seed):
    """Raw figures of one further seed, over the 2^17 raw bits of the raw rows."""
    name = f"seed{seed}"
    figures, records = run_model(work, name, params_path, SEED_BITS, seed=seed)
    need(figures, ("settled_trim", "trim_steps"), name)
    raw, _ = read_records(figures, records, SEED_BITS, name)
    results = bit_figures(raw)
    results["lag1"] = bits.lag1(raw)
    results["settled_trim"] = figures["settled_trim"]
    results["trim_steps"] = figures["trim_steps"]
    return results


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--drift", action="store_true", help="also move between -40 C at 1.62 V and 125 C at 1.98 V")
    parser.add_argument("--seeds", type=int, default=0, metavar="N",
                        help=f"also run the model at seeds {MODEL_SEED + 1} to {MODEL_SEED} + N, two at a time")
    arguments = parser.parse_args()
    if arguments.seeds < 0:
        parser.error("--seeds needs a count of at least 0")

    work, header, netlist, vdd = environment()
    work.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    conditions = [("corner", None, vdd)]
    if arguments.drift:
        conditions += list(DRIFT_CONDITIONS)

    # Block runs beside the transistor oscillator
    (work / "fast.cir").write_text(fast_circuit(header, netlist, vdd))
    runs = run_decks(work, {
        "blocks": blocks_deck(work, header, netlist, vdd, conditions),
        "oscillator": oscillator_deck(work, header, netlist, vdd),
    }, messages=re.compile(r"^model: error: .*$", re.MULTILINE), progress=log)
    block_cpu = runs["blocks"].cpu
    oscillator_cpu = runs["oscillator"].cpu

    # Parameters of each condition
    parameter_sets = {}
    for tag, temp, condition_vdd in conditions:
        log(f"reading the block runs ({tag})")
        params, details = block_parameters(work, tag, 0.5 * condition_vdd)
        where = f"{corner}" if temp is None else f"{corner} process at {temp:g} C and {condition_vdd:g} V"
        path = work / f"model_{tag}.params"
        write_parameters(path, params, f"davtrng model parameters from the block runs, {where}")
        parameter_sets[tag] = (params, details, path)

    params, details, params_path = parameter_sets["corner"]
    transistor_period = oscillator_period(work, 0.5 * vdd)
    analytic_period = details["mean_period"]
    falls = falling_codes([params[f"fclk_period_{code}"] for code in range(CODES)])
    # A falling FCLK table fails its row here, before the long model run, because
    # the search can then settle on a code whose neighbours do not bracket it.
    # The other model rows then have no figure, so they fail as not measured.
    if falls:
        log("FCLK does not rise from code " + ", ".join(f"{code - 1} to {code}" for code in falls)
            + ", so the model is not run")
        print("fclk_rises = 0")
        return

    # Model run, then the noise collapse
    compile_model(work)
    figures, records = run_model(work, "model", params_path, MODEL_BITS, collapse=True)
    need(figures, ("calibrated_ratio", "settled_trim", "calibrated_us", "ready_us", "trim_steps", "period_mean_ns",
                   "collapse_alarm_periods", "collapse_first_cause"), "model")
    raw, output = read_records(figures, records, MODEL_BITS, "model")
    model_period = figures["period_mean_ns"] * 1e-9

    results = {
        "calibrated_ratio": figures["calibrated_ratio"],
        **bit_figures(raw[:RAW_BITS]),
        **bit_figures(output, "xor2_"),
        "collapse_alarm_periods": figures["collapse_alarm_periods"],
        "collapse_first_cause": figures["collapse_first_cause"],
        "period_error_pct": 100 * abs(model_period - transistor_period) / transistor_period,
        "settled_trim": figures["settled_trim"],
        "trim_steps": figures["trim_steps"],
        "calibrated_us": figures["calibrated_us"],
        "ready_us": figures["ready_us"],
        "fclk_rises": 1,
        "fs_khz": 1e-3 / analytic_period,
        "slope_up_v_per_us": params["slope_up"] * 1e-6,
        "slope_down_v_per_us": params["slope_down"] * 1e-6,
        "vth_high_v": params["vth_high"],
        "vth_low_v": params["vth_low"],
        "delay_high_ns": params["delay_high"] * 1e9,
        "delay_low_ns": params["delay_low"] * 1e9,
        "comparator_high_ns": details["comparator_high"] * 1e9,
        "comparator_low_ns": details["comparator_low"] * 1e9,
        "period_sigma_ns": params["period_sigma"] * 1e9,
        "transistor_period_ns": transistor_period * 1e9,
        "analytic_period_ns": analytic_period * 1e9,
        "analytic_error_pct": 100 * (analytic_period - transistor_period) / transistor_period,
        "model_period_ns": model_period * 1e9,
        "fclk_code0_mhz": 1e-6 / params["fclk_period_0"],
        "fclk_code31_mhz": 1e-6 / params[f"fclk_period_{CODES - 1}"],
        "block_cpu_s": block_cpu,
        "transistor_cpu_s": oscillator_cpu,
    }

    # Calibrate at one end of the range and move to the other, both ways
    if arguments.drift:
        for first, second in (("cold", "hot"), ("hot", "cold")):
            name = f"drift_{first}_to_{second}"
            drift, drift_records = run_model(work, name, parameter_sets[first][2], DRIFT_BITS,
                                             parameter_sets[second][2])
            read_records(drift, drift_records, DRIFT_BITS, name)
            need(drift, ("trim_before", "ratio_before", "ratio_switched", "ratio_after", "final_trim"), name)
            results[f"{name}_before"] = drift["ratio_before"]
            results[f"{name}_switched"] = drift["ratio_switched"]
            results[f"{name}_after"] = drift["ratio_after"]
            results[f"{name}_trim_before"] = drift["trim_before"]
            results[f"{name}_trim_after"] = drift["final_trim"]
        for tag in ("cold", "hot"):
            drift_params = parameter_sets[tag][0]
            results[f"{tag}_period_sigma_ns"] = drift_params["period_sigma"] * 1e9
            results[f"{tag}_fclk_code0_mhz"] = 1e-6 / drift_params["fclk_period_0"]

    # Further seeds
    if arguments.seeds:
        seeds = range(MODEL_SEED + 1, MODEL_SEED + 1 + arguments.seeds)
        with ThreadPoolExecutor(max_workers=SEED_JOBS) as pool:
            runs = list(pool.map(lambda seed: seed_figures(work, params_path, seed), seeds))
        for seed, figures in zip(seeds, runs):
            for name in ("runs_p", "block_frequency_p", "serial_p", "lag1", "ones_fraction", "mcv_entropy",
                         "markov_entropy", "settled_trim", "trim_steps"):
                results[f"seed{seed}_{name}"] = figures[name]

    for name, value in results.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, RawFileError, WaveformError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
