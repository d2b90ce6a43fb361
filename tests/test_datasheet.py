"""Datasheet reader tests"""

import hashlib
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from aurim import datasheet

CASES = Path(__file__).resolve().parent / "cases"


# Linearity files

def test_linearity_reads_every_column():
    data = datasheet.read_linearity(CASES / "linearity" / "tt_1v80_27.csv")
    print({name: values[:2] for name, values in data.items()})
    assert list(data) == datasheet.LINEARITY_HEADER
    assert data["iin_ua"].tolist() == [5, 10, 20, 50, 100, 150, 200]
    assert data["transistor_error_pct"][0] == pytest.approx(0.38)
    assert data["model_vout_v"][-1] == pytest.approx(0.400352)
    assert np.allclose(data["diff_pct"], data["model_error_pct"] - data["transistor_error_pct"], atol=1e-4)


def test_every_corner_has_a_linearity_case():
    for corner in datasheet.CORNERS:
        assert len(datasheet.read_linearity(CASES / "linearity" / f"{corner}.csv")["iin_ua"]) == 7


def test_missing_linearity_names_make_linearity(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing; run make linearity first"):
        datasheet.read_linearity(tmp_path / "tt_1v80_27.csv")


def test_empty_linearity_fails(tmp_path):
    path = tmp_path / "tt_1v80_27.csv"
    path.write_text("\n")
    with pytest.raises(datasheet.DatasheetError, match="is empty; run make linearity again"):
        datasheet.read_linearity(path)


@pytest.mark.parametrize("case, message", [
    ("header", "the header reads 'iin_ua,.*model_error_pct', not"),
    ("number", "line 3 holds a field that is not a number"),
    ("short", "line 3 has 5 fields, the header has 6"),
    ("single", "1 data rows; a curve needs at least 2"),
    ("order", "iin_ua does not rise"),
])
def test_garbled_linearity_fails(case, message):
    print(f"garbled case {case}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_linearity(CASES / "linearity_garbled" / f"{case}.csv")


def test_linearity_drawing_refuses_a_missing_corner(tmp_path):
    shutil.copy(CASES / "linearity" / "tt_1v80_27.csv", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="ss_1v62_m40.csv is missing; run make linearity"):
        datasheet.draw_linearity(None, tmp_path)


# Mismatch samples

def test_sample_ratios_in_order():
    ratios = datasheet.sample_ratios(CASES / "mirror_mc", count=3)
    print(ratios)
    assert ratios.tolist() == [0.463187, 0.466190, 0.467146]


def test_missing_sample_fails():
    with pytest.raises(datasheet.DatasheetError, match="tt_1v80_27_sample_4/run.log is missing, so sample 4 of 4 did not run"):
        datasheet.sample_ratios(CASES / "mirror_mc", count=4)


def test_dead_sample_fails():
    with pytest.raises(datasheet.DatasheetError, match="operating point was not reached"):
        datasheet.sample_ratios(CASES / "mirror_mc_dead", count=1)


def test_repeated_ratio_fails(tmp_path):
    shutil.copytree(CASES / "mirror_mc", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "mirror_mc" / "tt_1v80_27_sample_2" / "run.log"
    log.write_text(log.read_text() + "ratio = 0.47\n")
    with pytest.raises(datasheet.DatasheetError, match="prints ratio 2 times, not once"):
        datasheet.sample_ratios(tmp_path / "run", count=3)


def test_garbled_ratio_fails(tmp_path):
    shutil.copytree(CASES / "mirror_mc", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "mirror_mc" / "tt_1v80_27_sample_3" / "run.log"
    log.write_text(log.read_text().replace("ratio = 0.467146", "ratio = 0.46x"))
    with pytest.raises(datasheet.DatasheetError, match="ratio = '0.46x' is not a number"):
        datasheet.sample_ratios(tmp_path / "run", count=3)


# Gradient and sign-off values

def test_gradient_shifts_by_direction_and_sign():
    shifts = datasheet.gradient_shifts(CASES / "gradient_command.log")
    assert len(shifts) == 8
    assert shifts[("x", "+")] == pytest.approx(0.056892)
    assert shifts[("antidiagonal", "-")] == pytest.approx(-0.040361)


def test_gradient_without_a_case_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text((CASES / "gradient_command.log").read_text().replace("shift_y_minus_pct", "shift_y_pct"))
    with pytest.raises(datasheet.DatasheetError, match="prints shift_y_minus_pct 0 times"):
        datasheet.gradient_shifts(log)


def test_values_csv_splits_corner_and_note():
    found = datasheet.values_csv(CASES / "values.csv")
    assert found[0] == ("slope_error", "tt_1v80_27", "", pytest.approx(0.0844317), "%")
    assert found[2][1:3] == ("tt_1v80_27", "sigma/mean of 30 samples")


def test_table_cell_gives_the_worst_value():
    found = datasheet.values_csv(CASES / "values.csv")
    margin = {"name": "phase_margin", "min": 45.0, "unit": "deg"}
    slope = {"name": "slope_error", "min": -1.0, "max": 1.0, "unit": "%"}
    assert datasheet.cell(margin, [entry for entry in found if entry[0] == "phase_margin"], "tt_1v80_27") == "66.633 deg (worst of 3)"
    assert datasheet.cell(slope, [entry for entry in found if entry[0] == "slope_error"], "ss_1v62_m40") == "-0.10693 %"
    assert datasheet.cell(slope, [], "ff_1v98_105") == "not measured"
    assert datasheet.worst(slope, [0.3, -0.9, 0.5]) == -0.9


def test_judged_corners_follow_the_row():
    config = {"corners": list(datasheet.CORNERS), "typical": "tt_1v80_27"}
    assert datasheet.judged_corners({"name": "slope_error"}, config) == list(datasheet.CORNERS)
    assert datasheet.judged_corners({"name": "powerdown_current", "corners": ["ff_1v98_105"]}, config) == ["ff_1v98_105"]
    assert datasheet.judged_corners({"name": "ratio_mismatch", "samples": 30}, config) == ["tt_1v80_27"]


def test_stale_report_names_the_changed_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("deck.sp").write_text("title\n")
    Path("gone.sp").write_text("title\n")
    digest = hashlib.sha256(b"title\n").hexdigest()
    Path("report.json").write_text(json.dumps({"inputs": {"deck.sp": digest, "gone.sp": digest, "other.sp": digest}}))
    Path("gone.sp").write_text("changed\n")
    assert datasheet.stale_inputs("report.json") == ["gone.sp", "other.sp"]


def test_stale_report_leaves_out_the_gds(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("array.gds").write_bytes(b"drawn at another time")
    Path("report.json").write_text(json.dumps({"inputs": {"array.gds": hashlib.sha256(b"drawn").hexdigest()}}))
    assert datasheet.stale_inputs("report.json") == []


def test_other_extraction_fails(tmp_path):
    for name, text in (("signoff", "X0 a b c d nfet w=6\n"), ("run", "X0 a b c d nfet w=7\n")):
        (tmp_path / name / "netlists").mkdir(parents=True)
        (tmp_path / name / "netlists" / "aurim_mirror.spice").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="the array changed since the sign-off run; run make signoff again"):
        datasheet.same_extraction(tmp_path / "signoff", tmp_path / "run")


def test_missing_signoff_report_names_make_signoff(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make signoff"):
        datasheet.signoff_report(tmp_path)


def test_row_lines_are_read_or_refused():
    text = "\n".join([
        "transfer tt_1v80_27: slope_error_pct=0.08",
        "row slope_error, met on the schematic: 0.08 % (at least -1, at most 1) at tt_1v80_27",
        "row transresistance_typical, missed on the schematic: 2.2 kohm at ss_1v62_m40",
        "row model_agreement, not measured: there is no [[bench]] named model yet",
    ])
    assert datasheet.run_rows(text) == {"slope_error": ["met"], "transresistance_typical": ["missed"],
                                        "model_agreement": ["not measured"]}
    with pytest.raises(datasheet.DatasheetError, match="cannot read signoff's row line"):
        datasheet.run_rows("row slope_error passed")
