"""Known-answer cases for the operating-point check of meas/run.py"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.run import unconverged_operating_point  # noqa: E402

DIRECT = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
LOST = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
        "Note: Starting source stepping\nWarning: source stepping failed\n")


def test_completed_fall_backs_pass():
    assert unconverged_operating_point(DIRECT + RECOVERED + DIRECT) is None


def test_source_stepping_rescue_passes():
    text = LOST.replace("Warning: source stepping failed", "Note: Source stepping completed")
    assert unconverged_operating_point(text) is None


def test_every_fall_back_failed_at_the_end():
    assert unconverged_operating_point(DIRECT + LOST) == "source stepping failed"


def test_lost_operating_point_before_the_next_one():
    assert unconverged_operating_point(LOST + RECOVERED) == "source stepping failed"


def test_lost_after_dynamic_gmin_alone():
    text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" + DIRECT
    assert unconverged_operating_point(text) == "Dynamic gmin stepping failed"


def test_notes_sharing_a_line_with_output():
    text = ("Warning: Source conducNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    assert unconverged_operating_point(text) == "True gmin stepping failed"


def test_spice3_gmin_chain():
    text = ("Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\n"
            "Note: Starting source stepping\nNote: Source stepping completed\n"
            "Note: Starting spice3 gmin stepping\nWarning: spice3 gmin stepping failed\n")
    assert unconverged_operating_point(text) == "spice3 gmin stepping failed"
