# Generated schematics match their generators

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = sorted((ROOT / "xschem" / "gen").glob("*.py"))


@pytest.mark.parametrize("generator", [path for path in GENERATORS if not path.name.endswith("_sheet.py")],
                         ids=lambda path: path.stem)
def test_schematics_are_current(tmp_path, generator):
    subprocess.run([sys.executable, str(generator), str(tmp_path)], check=True, cwd=ROOT)
    written = sorted(tmp_path.iterdir())
    assert written, f"{generator.name} wrote nothing"
    for path in written:
        print(f"comparing {path.name}")
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), path.name
