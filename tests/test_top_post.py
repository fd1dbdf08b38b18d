"""Supply figures of the top bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import top_post  # noqa: E402
from meas import power, raw  # noqa: E402

LEAKAGE = 2.0e-9
ENERGY = 6.0e-12
FCLK = 25.0e6
ANALOG = 50e-6
SLOW = 5e-6


def write_raw(path, vectors):
    """Binary ngspice raw file of one transient plot."""
    names = list(vectors)
    lines = ["Title: synthetic top run", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return path


def supply_run(folder, drop=None, alarm=None):
    """Four slow periods with the hold released on the second edge, FCLK at 25 MHz."""
    time = np.arange(0, 4.2 * SLOW, 0.5e-9)
    sclk = np.where(((time / SLOW) % 1 > 0.4) & ((time / SLOW) % 1 < 0.9), 1.8, 0.0)
    hold = np.where(time < 1.4 * SLOW + 0.2e-9, 1.8, 0.0)
    vectors = {
        "time": time,
        "v(sclk)": sclk,
        "v(xdut.xslow.hold)": hold,
        "i(vdut)": np.full_like(time, -ANALOG),
        "v(fclk)": np.where((time * FCLK) % 1 < 0.5, 1.8, 0.0),
        "v(alarm)": np.zeros_like(time) if alarm is None else alarm(time),
    }
    vectors.pop(drop, None)
    return write_raw(folder / "top.raw", vectors)


@pytest.fixture
def record(tmp_path, monkeypatch):
    path = tmp_path / "logic_power.txt"
    power.write_record(path, power.LogicPower(LEAKAGE, ENERGY), "synthetic record of the test")
    monkeypatch.setattr(top_post, "POWER_RECORD", path)
    return path


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CODE", "31")
    top_post.main()
    return figures(capsys.readouterr().out)


def test_supply_adds_logic_at_fclk(tmp_path, record, monkeypatch, capsys):
    supply_run(tmp_path)
    printed = run_post(tmp_path, monkeypatch, capsys)
    print(printed)
    logic = (LEAKAGE + ENERGY * FCLK) / 1.8
    assert printed["hold_release_edge"] == 2
    assert printed["fclk_mhz"] == pytest.approx(25.0, rel=1e-4)
    assert printed["idd_analog_ma"] == pytest.approx(ANALOG * 1e3, rel=1e-4)
    assert printed["idd_logic_ma"] == pytest.approx(logic * 1e3, rel=1e-4)
    assert printed["idd_ma"] == pytest.approx((ANALOG + logic) * 1e3, rel=1e-4)
    assert printed["alarm_rises"] == 0


def pulses(*spans):
    """Alarm high over each (start, stop) span, in slow periods."""
    return lambda time: np.where(np.any([(time > start * SLOW) & (time < stop * SLOW) for start, stop in spans],
                                        axis=0), 1.8, 0.0)


@pytest.mark.parametrize("spans, expected", [
    # Before the first slow edge at 0.4 periods the logic may still be in reset
    (((0.0, 0.2),), 0),
    (((1.5, 4.3),), 1),
    (((2.1, 2.2), (3.1, 4.3)), 2),
    # High from the start through the first slow edge
    (((0.0, 4.3),), 1),
])
def test_alarm_rises_known_answer(tmp_path, record, monkeypatch, capsys, spans, expected):
    supply_run(tmp_path, alarm=pulses(*spans))
    printed = run_post(tmp_path, monkeypatch, capsys)
    print(f"alarm over {spans} periods: {printed['alarm_rises']:g} rises")
    assert printed["alarm_rises"] == expected


def test_logic_current_known_answer():
    logic = power.LogicPower(LEAKAGE, ENERGY)
    assert logic.current(FCLK, 1.8) == pytest.approx(83.3344e-6, rel=1e-5)
    assert logic.current(2 * FCLK, 1.8) == pytest.approx(166.6678e-6, rel=1e-5)
    total, part = top_post.supply_current(ANALOG, FCLK, 1.62, logic)
    assert part == pytest.approx(92.5938e-6, rel=1e-5)
    assert total == pytest.approx(ANALOG + part)
    with pytest.raises(ValueError):
        logic.current(0.0, 1.8)


def test_fclk_over_whole_periods():
    time = np.arange(0, 10e-6, 0.5e-9)
    for frequency in (8.1e6, 33.7e6):
        fclk = np.where((time * frequency) % 1 < 0.5, 1.8, 0.0)
        measured = top_post.wave.window_frequency(time, fclk, 0.9, 2e-6, 7e-6)
        print(f"{frequency * 1e-6} MHz: {measured * 1e-6:.4f} MHz")
        assert measured == pytest.approx(frequency, rel=2e-3)
    with pytest.raises(top_post.wave.WaveformError):
        top_post.wave.window_frequency(time, np.zeros_like(time), 0.9, 2e-6, 7e-6)


@pytest.mark.parametrize("vector", ["v(fclk)", "i(vdut)", "v(xdut.xslow.hold)", "v(alarm)"])
def test_missing_vector_fails(tmp_path, record, monkeypatch, capsys, vector):
    supply_run(tmp_path, drop=vector)
    with pytest.raises(raw.RawFileError, match="no vector"):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_record_fails(tmp_path, record, monkeypatch, capsys):
    supply_run(tmp_path)
    record.unlink()
    with pytest.raises(power.PowerRecordError):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("change", [
    ("energy_per_cycle_j = 6.000000e-12", "energy_per_cycle_j = 6.0e-12x"),
    ("energy_per_cycle_j = 6.000000e-12", "energy_per_cycle_j = 0"),
    ("energy_per_cycle_j = 6.000000e-12", "energy_per_cycle_j = nan"),
    ("energy_per_cycle_j = 6.000000e-12\n", ""),
    ("leakage_w = 2.000000e-09", "leakage_w = -2.0e-09"),
    ("leakage_w = 2.000000e-09", "leakage_w = 2.0e-09\nleakage_w = 2.0e-09"),
    ("leakage_w = 2.000000e-09", "leakage = 2.0e-09"),
    ("# Generated by", "# Written by"),
])
def test_garbled_record_fails(record, change):
    text = record.read_text()
    assert change[0] in text
    record.write_text(text.replace(change[0], change[1]))
    with pytest.raises(power.PowerRecordError):
        power.read_record(record)


def test_record_round_trip(record):
    read = power.read_record(record)
    assert (read.leakage, read.energy) == (LEAKAGE, ENERGY)
    assert record.read_text().splitlines()[0] == (
        "# Generated by `python3 flow/run.py --record` synthetic record of the test")


# Vectors of the deck

POST_VECTORS = ["v(sclk)", "v(raw)", "v(strobe)", "v(bit)", "v(ready)", "v(xdut.xslow.hold)", "i(vdut)", "v(fclk)",
                "v(alarm)"]


def deck_vectors(deck, start):
    found = [line.split()[1 if start == ".save" else 2:] for line in deck.splitlines() if line.startswith(start + " ")]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return found[0]


def test_deck_saves_what_the_post_script_reads():
    deck = (ROOT / "benches" / "top.sp").read_text()
    post = (ROOT / "benches" / "top_post.py").read_text()
    saved, written = deck_vectors(deck, ".save"), deck_vectors(deck, "write")
    print(f"saved {saved}, written {written}")
    for vector in POST_VECTORS:
        assert f'"{vector}"' in post or f"'{vector}'" in post, vector
        assert vector in saved and vector in written, vector
