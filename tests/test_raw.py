# Raw file reader

import shutil
import subprocess

import numpy as np
import pytest

from meas import raw

DECK = """divider transient
v1 in 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
set filetype={filetype}
tran 0.1n 20n
write {rawfile} v(in) v(out)
.endc
.end
"""


@pytest.fixture(params=["binary", "ascii"])
def divider_raw(tmp_path, request):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rawfile = tmp_path / f"divider_{request.param}.raw"
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(filetype=request.param, rawfile=rawfile))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    return rawfile


def test_reads_known_divider(divider_raw):
    plot = raw.find_plot(raw.read_raw(divider_raw), "transient")
    ratio = plot["v(out)"][plot["v(in)"] > 0.5] / plot["v(in)"][plot["v(in)"] > 0.5]
    assert np.allclose(ratio, 0.5, atol=1e-9)
    assert plot["time"][-1] == pytest.approx(20e-9)


def test_truncated_file_fails(divider_raw, tmp_path):
    data = divider_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 40])
    with pytest.raises(raw.RawFileError, match="truncated|garbled"):
        raw.read_raw(cut)


def test_garbled_file_fails(divider_raw, tmp_path):
    data = bytearray(divider_raw.read_bytes())
    header_end = data.find(b"Variables:")
    data[header_end + 12:header_end + 20] = b"\x00garble\x00"
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(raw.RawFileError):
        raw.read_raw(bad)


def test_not_a_raw_file_fails(tmp_path):
    text = tmp_path / "log.raw"
    text.write_text("ngspice printed this\n")
    with pytest.raises(raw.RawFileError):
        raw.read_raw(text)


def test_missing_vector_fails(divider_raw):
    plot = raw.find_plot(raw.read_raw(divider_raw), "transient")
    with pytest.raises(raw.RawFileError):
        plot["v(nowhere)"]
