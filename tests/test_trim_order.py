"""Trim-order bench and trim wiring"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_order  # noqa: E402
from meas.wave import WaveformError  # noqa: E402

RTL = ROOT / "rtl" / "davtrng_logic.sv"
TOP = ROOT / "benches" / "top.sp"
MACRO = ROOT / "spice" / "davtrng.spice"
FAST_OSC = ROOT / "spice" / "fast_osc.spice"


class WiringError(AssertionError):
    pass


# Waveforms

def square(frequency, stop=12e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    return time, np.where((time * frequency) % 1 < 0.5, 1.8, 0.0)


def pins_for(code, time):
    return [np.full_like(time, 1.8 if code >> bit & 1 else 0.0) for bit in trim_order.BITS]


def test_window_frequency_known_answer():
    time, wave = square(22.45e6)
    assert trim_order.window_frequency(time, wave, 0.9, 5e-6, 10e-6) == pytest.approx(22.45e6, rel=1e-3)
    time, wave = square(8.7e6)
    assert trim_order.window_frequency(time, wave, 0.9, 2.6e-6, 3.75e-6) == pytest.approx(8.7e6, rel=1e-3)


def stepped(before, after, change, stop=12e-6, step=0.5e-9):
    time = np.arange(0, stop, step)
    phase = np.where(time < change, time * before, change * before + (time - change) * after)
    return time, np.where(phase % 1 < 0.5, 1.8, 0.0)


def test_window_drift_known_answer():
    time, wave = square(8.7e6)
    assert abs(trim_order.window_drift(time, wave, 0.9, 2.6e-6, 3.75e-6)) < 0.2
    # 8.7 MHz up to the middle of the window, then 9.7 MHz
    time, wave = stepped(8.7e6, 9.7e6, 6e-6)
    assert trim_order.window_drift(time, wave, 0.9, 4e-6, 8e-6) == pytest.approx(100 * (9.7 / 8.7 - 1), rel=0.1)
    time, wave = stepped(9.7e6, 8.7e6, 6e-6)
    assert trim_order.window_drift(time, wave, 0.9, 4e-6, 8e-6) == pytest.approx(100 * (8.7 / 9.7 - 1), rel=0.1)


def test_window_drift_needs_edges():
    time, wave = square(1e6)
    with pytest.raises(WaveformError):
        trim_order.window_drift(time, wave, 0.9, 5e-6, 10e-6)


def test_window_frequency_needs_edges():
    time, wave = square(1e6)
    with pytest.raises(WaveformError):
        trim_order.window_frequency(time, wave, 0.9, 5e-6, 10e-6)


def test_code_seen_bit_order():
    time = np.linspace(0, 12e-6, 1201)
    high, low = np.full_like(time, 1.8), np.zeros_like(time)
    # trim4 first: 16 and 1 read apart
    assert trim_order.code_seen(time, [high, low, low, low, low], 0.9, 5e-6, 10e-6) == 16
    assert trim_order.code_seen(time, [low, low, low, low, high], 0.9, 5e-6, 10e-6) == 1
    for code in (1, 2, 4, 8, 16, 19):
        assert trim_order.code_seen(time, pins_for(code, time), 0.9, 5e-6, 10e-6) == code


def test_code_seen_moving_bit():
    time = np.linspace(0, 12e-6, 1201)
    step = np.where(time > 7e-6, 1.8, 0.0)
    low = np.zeros_like(time)
    assert trim_order.code_seen(time, [step, low, low, low, low], 0.9, 5e-6, 10e-6) == -1


def test_code_seen_empty_window():
    time = np.linspace(0, 12e-6, 1201)
    assert trim_order.code_seen(time, pins_for(4, time), 0.9, 20e-6, 30e-6) == -1


def test_check_code_fails_on_wrong_code():
    trim_order.check_code(8, 8, "window")
    with pytest.raises(trim_order.BenchError, match="code 4 expected"):
        trim_order.check_code(8, 4, "window")
    with pytest.raises(trim_order.BenchError, match="moving"):
        trim_order.check_code(-1, 4, "window")


def test_window_with_wrong_code_fails():
    time = np.linspace(0, 12e-6, 1201)
    seen = trim_order.code_seen(time, pins_for(2, time), 0.9, 4e-6, 5e-6)
    with pytest.raises(trim_order.BenchError):
        trim_order.check_code(seen, 1, "window")


# Comparison

def test_error_against_the_fast_run():
    assert trim_order.error_pct(22.31, 22.45) == pytest.approx(0.6236, abs=1e-4)
    # the fast run is the reference in both directions
    assert trim_order.error_pct(20.0, 25.0) == pytest.approx(20.0)
    assert trim_order.error_pct(30.0, 25.0) == pytest.approx(20.0)


def test_worst_picks_largest_error_in_any_order():
    errors = [(1, 0.4), (2, 11.2), (4, 0.7), (8, 0.1), (16, 2.5)]
    for order in (errors, errors[::-1], errors[2:] + errors[:2]):
        print(f"worst of {order}: {trim_order.worst(order)}")
        assert trim_order.worst(order) == (2, 11.2)
    assert trim_order.worst([(16, 2.5), (1, 2.6)]) == (1, 2.6)
    assert trim_order.worst([(1, 2.6), (16, 2.5)]) == (1, 2.6)


def test_worst_needs_codes():
    with pytest.raises(trim_order.BenchError):
        trim_order.worst([])


# Schedule and decks

def test_schedule_walks_each_bit():
    windows = trim_order.schedule()
    assert [code for code, _, _ in windows] == [1, 2, 4, 8, 16]
    starts = [time for _, time in trim_order.BYPASS_STEPS[1:]] + [trim_order.BYPASS_END, trim_order.TOP_STOP]
    for (code, start, stop), end in zip(windows, starts):
        assert 2e-6 < start < stop < end
        # Nine rising edges at the lowest FCLK the fast bench gives at tt
        assert stop - start > 9 / 8.7e6
    for (_, _, stop), (_, start, _) in zip(windows[:-1], windows[1:]):
        assert stop < start


def test_pwl_known_answer():
    text = trim_order.pwl([(0.0, False), (2e-6, True), (3e-6, True), (4e-6, False)])
    assert text == "pwl(0 0 2000n 0 2005n {vdd} 3000n {vdd} 3005n {vdd} 4000n {vdd} 4005n 0)"


def pwl_level(text, time):
    values = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    points = [(float(at[:-1]) * 1e-9 if at.endswith("n") else float(at), level == "{vdd}")
              for at, level in zip(values[::2], values[1::2])]
    level = points[0][1]
    for at, high in points:
        if at <= time:
            level = high
    return level


def test_top_deck_drives_each_window_code(tmp_path):
    deck = trim_order.top_deck(tmp_path, "header.spice", "cells.spice")
    lines = deck.splitlines()
    sources = {}
    for bit in trim_order.BITS:
        found = [line for line in lines if line.startswith(f"vcode{bit} ")]
        assert len(found) == 1 and found[0].split()[1] == f"code{bit}_drive"
        assert f"xbuf_code{bit} code{bit}_drive 0 0 vdd_bench vdd_bench code{bit} sky130_fd_sc_hd__buf_2" in lines
        sources[bit] = found[0]
    bypass = [line for line in lines if line.startswith("vbypass ")]
    assert len(bypass) == 1
    for code, start, stop in trim_order.schedule():
        for time in (start, stop):
            driven = sum(1 << bit for bit in trim_order.BITS if pwl_level(sources[bit], time))
            in_bypass = pwl_level(bypass[0], time)
            print(f"{time * 1e6:.2f} us: bypass {int(in_bypass)}, bypass_trim {driven}, window code {code}")
            if code == trim_order.TRIAL_CODE:
                assert not in_bypass
            else:
                assert in_bypass and driven == code
    assert ".param tstop = 9.900u" in lines
    assert not any("vdd*b" in line for line in lines)


def test_fast_deck_runs_each_code_once(tmp_path):
    codes = [1, 2, 4, 8, 16]
    deck = trim_order.fast_deck(tmp_path, "header.spice", "cells.spice", codes)
    lines = deck.splitlines()
    assert ".param code=1" in lines
    assert [line for line in lines if line.startswith("alterparam")] == [f"alterparam code={code}" for code in codes[1:]]
    writes = [line.split()[1] for line in lines if line.startswith("write ")]
    assert writes == [str(trim_order.fast_raw(tmp_path, code)) for code in codes]
    assert lines.count("run") == 5 and lines.count("reset") == 4
    assert [line for line in lines if line.startswith("adone ")] == ["adone [rise7] [done] to_stop"]
    assert not any(line.startswith("meas ") for line in lines)


def test_deck_edits_fail_on_missing_line():
    with pytest.raises(trim_order.BenchError):
        trim_order.replace_once("vbypass bypass 0 0\n", "vbypass bypass 0 {vdd}", "x")
    with pytest.raises(trim_order.BenchError):
        trim_order.replace_line(".save v(a)\n.save v(b)\n", r"^\.save .*$", ".save v(c)")
    with pytest.raises(trim_order.BenchError):
        trim_order.replace_line("* no save\n", r"^\.save .*$", ".save v(c)")
    assert trim_order.replace_line("x\n.save v(a)\ny\n", r"^\.save .*$", ".save v(c)") == "x\n.save v(c)\ny\n"


def edited_bench(tmp_path, monkeypatch, name, old, new):
    """A copy of benches/NAME with one edit, under a project root that trim_order then reads."""
    text = (ROOT / "benches" / name).read_text()
    assert old in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / name).write_text(text.replace(old, new))
    monkeypatch.setattr(trim_order, "ROOT", tmp_path)


def test_fast_deck_fails_without_its_run(tmp_path, monkeypatch):
    edited_bench(tmp_path, monkeypatch, "fast.sp", "stop when v(done) > 0.5\nrun\n", "run\n")
    with pytest.raises(trim_order.BenchError):
        trim_order.fast_deck(tmp_path, "header.spice", "cells.spice", [1, 2])


def test_fast_deck_fails_without_its_counter(tmp_path, monkeypatch):
    edited_bench(tmp_path, monkeypatch, "fast.sp", "acount7 rise6 d_fclk NULL NULL rise7 NULL count_flop\n", "")
    with pytest.raises(trim_order.BenchError):
        trim_order.fast_deck(tmp_path, "header.spice", "cells.spice", [1, 2])


def test_top_deck_fails_on_changed_source(tmp_path, monkeypatch):
    edited_bench(tmp_path, monkeypatch, "top.sp", "vcode3 code3 0 {vdd*b3}", "vcode3 code3 0 0")
    with pytest.raises(trim_order.BenchError):
        trim_order.top_deck(tmp_path, "header.spice", "cells.spice")


# Trim wiring from the logic to the ring

def module_ports(text, module):
    """Ports of an ANSI module header in order, as (direction, name, left, right)."""
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, flags=re.DOTALL)
    if not match:
        raise WiringError(f"module {module} not found")
    header = re.sub(r"//[^\n]*", "", match.group(1))
    ports, direction, width = [], None, None
    for item in header.split(","):
        declared = re.fullmatch(r"\s*(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*", item)
        if declared:
            direction = declared.group(1)
            width = (int(declared.group(2)), int(declared.group(3))) if declared.group(2) else None
            name = declared.group(4)
        elif re.fullmatch(r"\s*\w+\s*", item) and direction:
            name = item.strip()
        else:
            raise WiringError(f"port declaration {item.strip()!r} not understood")
        ports.append((direction, name) + (width or (None, None)))
    return ports


def cosim_elements(ports, direction):
    """Vector elements of d_cosim for one direction: ports in order, each vector left index first."""
    elements = []
    for port_direction, name, left, right in ports:
        if port_direction != direction:
            continue
        if left is None:
            elements.append(name)
        else:
            step = -1 if left >= right else 1
            elements += [f"{name}[{index}]" for index in range(left, right + step, step)]
    return elements


def spice_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def groups(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def one(found, what):
    if len(found) != 1:
        raise WiringError(f"expected one {what}, found {len(found)}")
    return found[0]


def subckt_ports(lines, name):
    return one([line.split()[2:] for line in lines if line.lower().startswith(f".subckt {name} ")],
               f".subckt {name}")


def instance_pin(lines, cell, node, ports):
    """The port of the one instance of cell that node reaches."""
    nodes = one([line.split()[1:-1] for line in lines if line.lower().startswith("x") and line.split()[-1] == cell],
                f"instance of {cell}")
    if len(nodes) != len(ports):
        raise WiringError(f"the {cell} instance has {len(nodes)} nodes for {len(ports)} ports")
    return ports[one([index for index, name in enumerate(nodes) if name == node], f"{node} on the {cell} instance")]


class Cosim:
    """The d_cosim element of the top bench with the bridges and kit buffers around it."""

    def __init__(self, rtl, top):
        ports = module_ports(rtl, "davtrng_logic")
        self.inputs, self.outputs = cosim_elements(ports, "input"), cosim_elements(ports, "output")
        self.bench = spice_lines(top)
        self.into_logic, self.out_of_logic = one(
            [groups(line) for line in self.bench if line.split()[0].lower() == "actrl"], "actrl")
        if len(self.into_logic) != len(self.inputs) or len(self.out_of_logic) != len(self.outputs):
            raise WiringError(f"actrl carries {len(self.into_logic)} and {len(self.out_of_logic)} bits for "
                              f"{len(self.inputs)} inputs and {len(self.outputs)} outputs")
        self.bridges = [groups(line) for line in self.bench
                        if line.lower().startswith("a") and line.split()[0].lower() != "actrl"
                        and len(groups(line)) == 2]
        self.buffers = [line.split() for line in self.bench
                        if line.lower().startswith("x") and line.split()[-1] == "sky130_fd_sc_hd__buf_2"]

    def output_node(self, port):
        """The analog node that an output of the logic reaches through its dac_bridge."""
        node = self.out_of_logic[self.outputs.index(port)]
        source, target = one([(ins, outs) for ins, outs in self.bridges if node in ins], f"bridge from {node}")
        return target[source.index(node)]

    def buffered(self, node):
        """The output of the one kit buffer that node drives."""
        return one([buffer[6] for buffer in self.buffers if buffer[1] == node], f"buffer from {node}")

    def input_source(self, port):
        """Value of the bench source behind an input of the logic and its adc_bridge."""
        node = self.into_logic[self.inputs.index(port)]
        source, target = one([(ins, outs) for ins, outs in self.bridges if node in outs], f"bridge to {node}")
        node = source[target.index(node)]
        driver = one([line.split() for line in self.bench if line.lower().startswith("v") and line.split()[1] == node],
                     f"source of {node}")
        return " ".join(driver[3:])


def trace_trim(rtl, top, macro, fast_osc):
    """Follow each trim bit of the logic to the pins of the macro and of the fast oscillator.

    Returns {bit: (macro pin, fast_osc pin, bypass_trim source)}.
    """
    cosim = Cosim(rtl, top)
    macro_lines = spice_lines(macro)
    macro_ports = subckt_ports(macro_lines, "davtrng")
    fast_ports = subckt_ports(spice_lines(fast_osc), "fast_osc")

    traced = {}
    for bit in range(5):
        # Output bit through its dac_bridge and kit buffer to a macro pin
        node = cosim.buffered(cosim.output_node(f"trim[{bit}]"))
        pin = instance_pin(cosim.bench, "davtrng", node, macro_ports)

        # Macro pin to the fast oscillator's pin
        fast_pin = instance_pin(macro_lines, "fast_osc", pin, fast_ports)

        # bypass_trim bit back to the bench source that drives it
        traced[bit] = (pin, fast_pin, cosim.input_source(f"bypass_trim[{bit}]"))
    return traced


def check_health_pins(rtl, top):
    """xor_mode tied low, alarm buffered onto the bench node alarm, each alarm_cause bit on its own node."""
    cosim = Cosim(rtl, top)
    for bit in (1, 0):
        source = cosim.input_source(f"xor_mode[{bit}]")
        print(f"xor_mode[{bit}] is {source}")
        if source != "0":
            raise WiringError(f"xor_mode[{bit}] is driven with {source}")
    node = cosim.buffered(cosim.output_node("alarm"))
    print(f"alarm reaches {node}")
    if node != "alarm":
        raise WiringError(f"alarm of the logic reaches {node}")
    for bit in (2, 1, 0):
        node = cosim.output_node(f"alarm_cause[{bit}]")
        print(f"alarm_cause[{bit}] reaches {node}")
        if node != f"alarm_cause{bit}":
            raise WiringError(f"alarm_cause[{bit}] of the logic reaches {node}")


def check_trim(rtl, top, macro, fast_osc):
    for bit, (pin, fast_pin, source) in trace_trim(rtl, top, macro, fast_osc).items():
        print(f"trim[{bit}] reaches macro pin {pin} and fast_osc pin {fast_pin}, bypass_trim[{bit}] is {source}")
        if pin != f"trim{bit}" or fast_pin != f"trim{bit}":
            raise WiringError(f"trim[{bit}] of the logic reaches macro pin {pin} and fast_osc pin {fast_pin}")
        if source != f"{{vdd*b{bit}}}":
            raise WiringError(f"bypass_trim[{bit}] is driven with {source}")


def texts():
    return RTL.read_text(), TOP.read_text(), MACRO.read_text(), FAST_OSC.read_text()


def edit(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the text once"
    return text.replace(old, new)


def test_cosim_elements_follow_port_order():
    ports = module_ports(RTL.read_text(), "davtrng_logic")
    assert cosim_elements(ports, "input") == ["fclk", "enable", "sclk", "raw", "bypass"] + [
        f"bypass_trim[{bit}]" for bit in (4, 3, 2, 1, 0)] + ["xor_mode[1]", "xor_mode[0]"]
    assert cosim_elements(ports, "output") == ["bit_out", "strobe", "ready"] + [
        f"trim[{bit}]" for bit in (4, 3, 2, 1, 0)] + ["alarm"] + [f"alarm_cause[{bit}]" for bit in (2, 1, 0)]
    assert cosim_elements([("output", "word", 0, 2)], "output") == ["word[0]", "word[1]", "word[2]"]


def test_trim_wiring_matches_logic_and_macro():
    check_trim(*texts())


def test_trim_wiring_fails_on_swapped_cosim_outputs():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError):
        check_trim(rtl, edit(top, "+ [d_bit d_strobe d_ready d_trim4 d_trim3 ",
                             "+ [d_bit d_strobe d_ready d_trim3 d_trim4 "), macro, fast_osc)


def test_trim_wiring_fails_on_swapped_macro_pins():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError):
        check_trim(rtl, edit(top, "enable trim0 trim1 trim2", "enable trim1 trim0 trim2"), macro, fast_osc)
    with pytest.raises(WiringError):
        check_trim(rtl, top, edit(macro, ".subckt davtrng vdd vss ibias vref enable trim0 trim1",
                                  ".subckt davtrng vdd vss ibias vref enable trim1 trim0"), fast_osc)


def test_trim_wiring_fails_on_swapped_buffers():
    rtl, top, macro, fast_osc = texts()
    swapped = edit(top, "xbuf_trim2 trim2_logic 0 0 vdd_bench vdd_bench trim2 ",
                   "xbuf_trim2 trim2_logic 0 0 vdd_bench vdd_bench trim1 ")
    swapped = edit(swapped, "xbuf_trim1 trim1_logic 0 0 vdd_bench vdd_bench trim1 ",
                   "xbuf_trim1 trim1_logic 0 0 vdd_bench vdd_bench trim2 ")
    with pytest.raises(WiringError):
        check_trim(rtl, swapped, macro, fast_osc)


def test_trim_wiring_fails_on_swapped_rtl_ports():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError):
        check_trim(edit(rtl, "output logic [4:0] trim,\n", "output logic [0:4] trim,\n"), top, macro, fast_osc)
    moved = edit(rtl, "    output logic       ready,\n    output logic [4:0] trim,\n",
                 "    output logic [4:0] trim,\n    output logic       ready,\n")
    with pytest.raises(WiringError):
        check_trim(moved, top, macro, fast_osc)


def test_trim_wiring_fails_on_swapped_fast_osc_pins():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError):
        check_trim(rtl, top, macro, edit(fast_osc, "enable trim0 trim1 trim2 trim3 trim4 fclk\n",
                                         "enable trim0 trim1 trim2 trim4 trim3 fclk\n"))


def test_trim_wiring_fails_on_swapped_bypass_trim():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError):
        check_trim(rtl, edit(top, "d_code1 d_code0 d_xor_mode1 d_xor_mode0] to_logic",
                                  "d_code0 d_code1 d_xor_mode1 d_xor_mode0] to_logic"), macro, fast_osc)


def test_wiring_parser_rejects_garbled_header():
    with pytest.raises(WiringError):
        module_ports("module davtrng_logic (input logic [4:0 trim);", "davtrng_logic")
    with pytest.raises(WiringError):
        module_ports("module other (input a);", "davtrng_logic")


# Health and decorrelator pins of the logic

def test_health_pins_match_logic():
    check_health_pins(RTL.read_text(), TOP.read_text())


def test_health_pins_fail_on_swapped_cause_bits():
    rtl, top, _, _ = texts()
    with pytest.raises(WiringError):
        check_health_pins(rtl, edit(top, "d_alarm d_cause2 d_cause1 d_cause0] control",
                                    "d_alarm d_cause1 d_cause2 d_cause0] control"))
    with pytest.raises(WiringError):
        check_health_pins(rtl, edit(top, "d_alarm d_cause2 d_cause1 d_cause0] control",
                                    "d_cause2 d_alarm d_cause1 d_cause0] control"))


def test_health_pins_fail_on_xor_mode_high():
    rtl, top, _, _ = texts()
    with pytest.raises(WiringError):
        check_health_pins(rtl, edit(top, "vxor_mode0 xor_mode0 0 0", "vxor_mode0 xor_mode0 0 {vdd}"))


def test_health_pins_fail_on_unbuffered_alarm():
    rtl, top, _, _ = texts()
    with pytest.raises(WiringError):
        check_health_pins(rtl, edit(top, "xbuf_alarm alarm_logic 0 0 vdd_bench vdd_bench alarm ",
                                    "xbuf_alarm alarm_logic 0 0 vdd_bench vdd_bench alarm_out "))


def test_trim_order_deck_keeps_health_pins(tmp_path):
    check_health_pins(RTL.read_text(), trim_order.top_deck(tmp_path, "header.spice", "cells.spice"))


def test_cosim_fails_on_missing_ports():
    rtl, top, macro, fast_osc = texts()
    with pytest.raises(WiringError, match="actrl carries"):
        check_trim(rtl, edit(top, " d_xor_mode1 d_xor_mode0]\n+ [d_bit", "]\n+ [d_bit"), macro, fast_osc)
    with pytest.raises(WiringError, match="actrl carries"):
        check_trim(edit(rtl, "    output logic       alarm,\n", ""), top, macro, fast_osc)
