"""Gradient bench and slot pattern tests"""

import math
import re
from pathlib import Path

import pytest

from aurim import gradient, pattern

ROOT = Path(__file__).resolve().parents[1]
MIRROR = (ROOT / "spice" / "aurim_mirror.spice").read_text()


# Slot pattern

def test_pattern_counts_and_moments():
    report = pattern.check()
    assert report["output_first"] == {"x": 0.0, "y": 0.0}
    assert report["reference_first"]["x"] == pytest.approx(0.5 / 21.5)
    assert max(abs(value) for value in report["second_difference"].values()) <= 0.4


def test_pattern_refuses_traded_units(monkeypatch):
    print("trading the output unit at (5, 0) with the reference unit at (4, 0)")
    monkeypatch.setattr(pattern, "OUTPUT_PAIRS", [(4, 0)] + pattern.OUTPUT_PAIRS[1:])
    with pytest.raises(ValueError, match="second moments differ|centroid"):
        pattern.check()


def test_pattern_refuses_overlap(monkeypatch):
    monkeypatch.setattr(pattern, "OUTPUT_PAIRS", [(1, 0)] + pattern.OUTPUT_PAIRS[1:])
    with pytest.raises(ValueError, match="overlap|units"):
        pattern.check()


# Netlist reading

def test_stacks_from_mirror_netlist():
    found = gradient.stacks(MIRROR)
    sides = {}
    for slot, side, bottom, cascode in found:
        sides.setdefault(side, []).append(slot)
        assert bottom.startswith("xb") and cascode.startswith("xc")
    groups = pattern.groups()
    assert sorted(sides["output"]) == sorted(groups["output"])
    assert sorted(sides["reference"]) == sorted(groups["reference"])
    assert sides["half"] == groups["half"]


def test_stacks_refuse_missing_cascode():
    broken = re.sub(r"(?m)^XCO_p5p0 .*\n", "", MIRROR)
    with pytest.raises(ValueError, match=r"\(5, 0\) has no bottom or no cascode"):
        gradient.stacks(broken)


def test_stacks_refuse_missing_subcircuit():
    with pytest.raises(ValueError, match="no .subckt aurim_mirror"):
        gradient.stacks("* empty\n")


# Deck text

def test_deck_adds_signed_gradient_to_kit_value():
    found = gradient.stacks(MIRROR)
    text = gradient.deck("header.spice", "cells.spice", found)
    devices = [name for _, _, bottom, cascode in found for name in (bottom, cascode)]
    index = devices.index("xbo_p5p0")
    lines = [line for line in text.splitlines() if line.startswith(f"alter @m.xmirror.xbo_p5p0.")]
    assert len(lines) == 2 * len(gradient.DIRECTIONS)
    assert lines[0].endswith(f"= $kit{index} + 0.005")
    assert lines[1].endswith(f"= $kit{index} - 0.005")
    diagonal = 0.005 * math.sqrt(0.5)
    assert lines[4].endswith(f"= $kit{index} + {diagonal:.9g}")
    assert text.count("\nop\n") == 1 + 2 * len(gradient.DIRECTIONS)


# Generated netlist

def test_committed_mirror_netlist_is_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("writer", ROOT / "spice" / "aurim_mirror.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    assert writer.netlist() == MIRROR, "spice/aurim_mirror.spice is stale; run make netlist"
