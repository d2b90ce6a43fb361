"""Gradient bench and slot pattern tests"""

import math
import os
import re
import subprocess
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


# Known-answer pair

PAIR = ROOT / "tests" / "cases" / "gradient_pair.spice"
PAIR_LABELS = {"S_O_m1p0": (-10.0, 0.0), "S_D_p0p0": (0.0, 0.0), "S_R_p1p0": (10.0, 0.0)}


def write_labels(path, labels, cell="aurim_mirror"):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = layout.layer(68, 5)
    for text, (x, y) in labels.items():
        top.shapes(layer).insert(klayout.db.Text(text, klayout.db.Trans(int(x * 1000), int(y * 1000))))
    layout.write(str(path))


def test_labels_and_connections_give_groups_and_positions(tmp_path):
    layout = tmp_path / "pair.gds"
    write_labels(layout, PAIR_LABELS)
    found = gradient.stacks(PAIR.read_text(), gradient.label_positions(layout))
    pitch = gradient.pitch_units(found)
    by_group = {stack["group"]: stack for stack in found}
    print("stacks found:", {group: (s["net"], s["slot"], s["bottom"], s["cascode"]) for group, s in by_group.items()})
    assert pitch == (10.0, 10.0)
    assert set(by_group) == {"reference", "output", "dummy"}
    assert by_group["reference"]["net"] == "s_o_m1p0" and by_group["reference"]["slot"] == (-1.0, 0.0)
    assert by_group["output"]["net"] == "s_r_p1p0" and by_group["output"]["slot"] == (1.0, 0.0)
    assert (by_group["output"]["bottom"], by_group["output"]["cascode"]) == ("x0", "x5")
    assert gradient.ideal_ratio(found) == 1.0


def test_missing_layout_fails():
    with pytest.raises(FileNotFoundError, match="make layout"):
        gradient.label_positions("build/no/such.gds")


def test_stack_without_bottom_on_vss_fails(tmp_path):
    layout = tmp_path / "pair.gds"
    write_labels(layout, PAIR_LABELS)
    broken = PAIR.read_text().replace("X0 VSS SENSE S_R_p1p0", "X0 OUT SENSE S_R_p1p0")
    with pytest.raises(ValueError, match="no bottom device on VSS"):
        gradient.stacks(broken, gradient.label_positions(layout))


def test_deck_adds_signed_gradient_to_kit_value(tmp_path):
    layout = tmp_path / "pair.gds"
    write_labels(layout, PAIR_LABELS)
    found = gradient.stacks(PAIR.read_text(), gradient.label_positions(layout))
    gradient.pitch_units(found)
    text = gradient.deck("header.spice", "cells.spice", found)
    lines = [line for line in text.splitlines() if line.startswith("alter @m.xmirror.x5.")]
    index = [name for stack in found if stack["group"] != "dummy" for name in (stack["bottom"], stack["cascode"])].index("x5")
    assert len(lines) == 2 * len(gradient.DIRECTIONS)
    assert lines[0].endswith(f"= $kit{index} + 0.001")
    assert lines[1].endswith(f"= $kit{index} - 0.001")
    assert lines[2].endswith(f"= $kit{index} + 0")
    assert lines[4].endswith(f"= $kit{index} + {0.001 * math.sqrt(0.5):.9g}")
    assert text.count("\nop\n") == 1 + 2 * len(gradient.DIRECTIONS)


def ngspice_deck(path, text):
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_pair_shift_matches_the_hand_value(tmp_path, monkeypatch, capsys):
    """Ratio shift of one output and one reference stack two pitches apart.

    The reference carries a fixed current, so a threshold step dVT_ref moves its gate by the
    same amount, and the output's current moves by gm/ID (dVT_ref - dVT_out). Along x the
    output sits at +1 pitch and the reference at -1, so dVT_out - dVT_ref is 2 mV and the ratio
    moves by -2 mV gm/ID, with gm/ID of the bottom device at 100 uA. Along y both sit at 0,
    so nothing moves, and each diagonal gives the x value times cos 45 degrees.
    """
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=1.8 vdd_domain=1.8\n.lib {pdk}/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n")

    # take gm/ID of the output bottom at the pair's operating point
    print("reading gm/ID of the output bottom")
    text = ngspice_deck(tmp_path / "gm.sp", "\n".join([
        "Two-stack mirror operating point", f".include {header}", f".include {PAIR}",
        "Iref 0 sense 100u", "Vcasn vcasn 0 1.0", "Vout out 0 0.9",
        "Xmirror sense out track vcasn 0 0 aurim_mirror", ".control", "op",
        "let gm_id = @m.xmirror.x0.msky130_fd_pr__nfet_01v8[gm] / @m.xmirror.x0.msky130_fd_pr__nfet_01v8[id]",
        'echo "gm_id = $&gm_id"', ".endc", ".end", ""]))
    gm_id = float(re.search(r"(?m)^gm_id = (\S+)", text)[1])
    hand = -100.0 * gm_id * 2e-3
    print(f"gm/ID = {gm_id:.4g} /V, so the hand value along x is {hand:.4g} %")

    # run the gradient command as the bench does
    layout = tmp_path / "pair.gds"
    write_labels(layout, PAIR_LABELS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PAIR))
    gradient.main([str(layout)])
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    shift = {name: float(value) for name, value in printed.items() if name.startswith("shift_")}
    print(shift)
    assert float(printed["ratio_nominal"]) == pytest.approx(1.0, abs=0.01)
    assert shift["shift_x_plus_pct"] == pytest.approx(hand, rel=0.03)
    assert shift["shift_x_minus_pct"] == pytest.approx(-hand, rel=0.03)
    assert shift["shift_y_plus_pct"] == 0.0 and shift["shift_y_minus_pct"] == 0.0
    for diagonal in ("diagonal", "antidiagonal"):
        assert shift[f"shift_{diagonal}_plus_pct"] == pytest.approx(hand * math.sqrt(0.5), rel=0.03)
    assert float(printed["ratio_shift_pct"]) == pytest.approx(abs(hand), rel=0.03)


# Fold fingers

FOLD = """* three fingers and a dummy
.subckt aurim_fold X LOAD VCASP PD_B VBP HOLD VDDA VSS
XMD_r0c1 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=25 nf=1
XMO_r0c2 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=25 nf=1
XMO_r1c1 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=25 nf=1
XDUMMY_r0c0 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=25 nf=1
XCD X VCASP PA VDDA sky130_fd_pr__pfet_01v8 L=0.25 W=25 nf=1
.ends
"""
FOLD_LABELS = {"XMD_r0c1": (2.0, 0.0), "XMO_r0c2": (4.0, 0.0), "XMO_r1c1": (2.0, 30.0),
               "XDUMMY_r0c0": (0.0, 0.0), "X": (-5.0, -1.0)}


def test_fold_labels_give_sides_and_positions(tmp_path):
    layout = tmp_path / "fold.gds"
    write_labels(layout, FOLD_LABELS, cell="aurim_fold")
    found = gradient.fingers(FOLD, gradient.label_positions(layout, "aurim_fold"))
    by_name = {finger["net"]: finger for finger in found}
    print({name: (finger["group"], finger["position"]) for name, finger in by_name.items()})
    assert set(by_name) == {"xmd_r0c1", "xmo_r0c2", "xmo_r1c1", "xdummy_r0c0"}
    assert [by_name[name]["group"] for name in ("xmd_r0c1", "xmo_r0c2", "xdummy_r0c0")] == ["diode", "output", "dummy"]
    assert gradient.pitch_units(found, ("output", "diode")) == (2.0, 30.0)
    assert by_name["xmd_r0c1"]["slot"] == (-0.5, -0.5) and by_name["xmo_r1c1"]["slot"] == (-0.5, 0.5)
    assert gradient.ideal_ratio(found, gradient.BLOCKS["fold"]) == 2.0


def test_fold_finger_without_label_fails(tmp_path):
    layout = tmp_path / "fold.gds"
    write_labels(layout, {name: place for name, place in FOLD_LABELS.items() if name != "XMO_r1c1"}, cell="aurim_fold")
    with pytest.raises(ValueError, match="without a label in the layout: xmo_r1c1"):
        gradient.fingers(FOLD, gradient.label_positions(layout, "aurim_fold"))


def test_fold_deck_takes_the_schematic_copy(tmp_path):
    layout = tmp_path / "fold.gds"
    write_labels(layout, FOLD_LABELS, cell="aurim_fold")
    found = gradient.fingers(FOLD, gradient.label_positions(layout, "aurim_fold"))
    gradient.pitch_units(found, ("output", "diode"))
    block = gradient.BLOCKS["fold"]
    text = gradient.deck("header.spice", "cells.spice", found, block, "copy.spice")
    assert ".include copy.spice" in text and " aurim_fold_schematic\n" in text
    assert "let deviation = (i(vload) / -i(vout) - $reference) * 1e9" in text
    lines = [line for line in text.splitlines() if line.startswith("alter @m.xfold.xmd_r0c1.msky130_fd_pr__pfet_01v8[delvto]")]
    assert len(lines) == 2 * len(gradient.DIRECTIONS)
    assert lines[0].endswith("- 0.0005") and lines[1].endswith("+ 0.0005")
    assert "xdummy_r0c0" not in text


def test_schematic_copy_renames_only_the_subcircuit():
    copy = gradient.schematic_copy(FOLD, "aurim_fold", "aurim_fold_schematic")
    print(copy)
    assert copy.startswith(".subckt aurim_fold_schematic X LOAD")
    assert copy.rstrip().endswith(".ends") and copy.count("XMO_r0c2 PB X") == 1


# Generated netlist

def test_committed_mirror_netlist_is_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("writer", ROOT / "spice" / "aurim_mirror.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    assert writer.netlist() == MIRROR, "spice/aurim_mirror.spice is stale; run make netlist"
