"""Fold finger table and mains writer tests"""

import importlib.util
from pathlib import Path

import pytest

from aurim import fold_fingers

ROOT = Path(__file__).resolve().parents[1]


def writer():
    spec = importlib.util.spec_from_file_location("fold_writer", ROOT / "spice" / "aurim_fold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Finger table

def test_sides_share_count_and_moments():
    report = fold_fingers.check()
    print(report)
    assert report["fingers_a_side"] == 32
    assert report["diode_first"] == report["output_first"] == {"x": 0.0, "y": 0.0}


def test_names_and_slots():
    every = fold_fingers.fingers()
    by_name = {finger.name: finger for finger in every}
    assert len(by_name) == len(every) == 72
    assert by_name["XMD_r0c1"].drain == "PA" and by_name["XMO_r0c2"].drain == "PB"
    assert by_name["XDUMMY_r3c17"].drain == "VDDA"
    assert fold_fingers.placement(by_name["XMO_r1c1"]) == (1, 1)


def test_check_refuses_a_plain_alternation(monkeypatch):
    print("replacing the pattern with DODO... in every row, whose centroids differ by half a pitch")
    monkeypatch.setattr(fold_fingers, "ROW_SIDES", ("DO" * 8,) * 4)
    with pytest.raises(ValueError, match="centroids differ"):
        fold_fingers.check()


def test_check_refuses_unequal_second_moments(monkeypatch):
    print("using ABBA ABBA ... in every row alike: centroids match, second moments along x do not")
    monkeypatch.setattr(fold_fingers, "ROW_SIDES", ("DOOD" * 4,) * 4)
    with pytest.raises(ValueError, match="second moments differ"):
        fold_fingers.check()


def test_check_refuses_unequal_sides(monkeypatch):
    monkeypatch.setattr(fold_fingers, "ROW_SIDES", ("DDODODDOODDODOOD",) + fold_fingers.ROW_SIDES[1:])
    with pytest.raises(ValueError, match="diode side has 33"):
        fold_fingers.check()


# Generated mains

def test_committed_fold_netlist_is_current():
    path = ROOT / "spice" / "aurim_fold.spice"
    text = path.read_text()
    assert writer().netlist(text) == text, "spice/aurim_fold.spice is stale; run make netlist"


def test_writer_keeps_the_hand_written_lines():
    module = writer()
    text = "* title\n.subckt aurim_fold X\n" + module.BEGIN + "\nold line\n" + module.END + "\nXCD X VCASP PA VDDA\n.ends\n"
    result = module.netlist(text)
    assert result.startswith("* title\n.subckt aurim_fold X\n" + module.BEGIN)
    assert result.endswith(module.END + "\nXCD X VCASP PA VDDA\n.ends\n")
    assert "old line" not in result
    assert result.count(" sky130_fd_pr__pfet_01v8 L=1.75 W=25 ") == 72


def test_writer_needs_both_markers():
    module = writer()
    with pytest.raises(ValueError, match="needs one line each"):
        module.netlist("* title\n" + module.BEGIN + "\n.ends\n")
