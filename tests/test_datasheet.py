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


# Calibrated mode

def test_values_csv_reads_a_sample_place():
    found = datasheet.values_csv(CASES / "values.csv")
    samples = [entry for entry in found if entry[0] == "cal_residual_max"]
    assert [entry[1:4] for entry in samples] == [("tt_1v80_27", "sample 1", pytest.approx(0.12)),
                                                 ("tt_1v80_27", "sample 2", pytest.approx(0.07))]
    assert datasheet.split_where("tt_1v80_27 iin=0.0001 temp=27.0") == ("tt_1v80_27", "iin=0.0001 temp=27.0")
    assert datasheet.split_where("") == ("", "")


def test_trim_code_is_twos_complement():
    def pins(code):
        word = code % 128
        return [np.array([1.8 * ((word >> bit) & 1)]) for bit in range(7)]

    for code in (0, 1, 9, 63, -1, -13, -64):
        print(f"code {code}")
        assert datasheet.trim_code(pins(code), 0.9)[0] == code
    with pytest.raises(datasheet.DatasheetError, match="has 7 pins, not 6"):
        datasheet.trim_code(pins(0)[:6], 0.9)


def test_search_samples_in_order():
    found = datasheet.sample_figures(CASES / "cal_search", "cal_search", ["offset_untrimmed_mv", "residual_offset_mv"], count=3)
    print(found)
    assert found["offset_untrimmed_mv"].tolist() == [-1.2, 2.0, 0.4]
    assert np.std(found["residual_offset_mv"], ddof=1) == pytest.approx(0.06)


def test_failing_search_sample_fails(tmp_path):
    shutil.copytree(CASES / "cal_search", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "cal_search" / "tt_1v80_27_sample_2" / "run.log"
    log.write_text(log.read_text() + "search undecided or operating point not reached at 10u, so the figures are reported as failing\n")
    with pytest.raises(datasheet.DatasheetError, match="sample 2 has none"):
        datasheet.sample_figures(tmp_path / "run", "cal_search", ["residual_offset_mv"], count=3)
    with pytest.raises(datasheet.DatasheetError, match="sample 4 of 4 did not run"):
        datasheet.sample_figures(CASES / "cal_search", "cal_search", ["residual_offset_mv"], count=4)


def test_residual_drawing_checks_the_sigma(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    shutil.copytree(CASES / "cal_search", tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text('row,where,value,unit,netlist\noffset_residual,"tt_1v80_27, sigma of 3 samples",0.06,mV,schematic\n')
    path = datasheet.draw_residual(datasheet.pyplot(), tmp_path / "run", count=3)
    assert 0 < path.stat().st_size < datasheet.MAX_BYTES
    values.write_text('row,where,value,unit,netlist\noffset_residual,"tt_1v80_27, sigma of 3 samples",0.07,mV,schematic\n')
    with pytest.raises(datasheet.DatasheetError, match="reads 0.0600 mV here and 0.0700 mV in values.csv"):
        datasheet.draw_residual(datasheet.pyplot(), tmp_path / "run", count=3)


def write_search(folder, printed_code=9):
    """A made-up cal_mixed run: START at 3 us, CAL high from 3.25 to 40.25 us, DONE at 42.25 us, code 9 at the end."""
    run = folder / "spec" / "cal_mixed" / "tt_1v80_27_sample_1"
    run.mkdir(parents=True)
    time = np.arange(0, 881) * 50e-9
    high = 1.8

    def between(begin, end):
        return high * ((time >= begin * 1e-6) & (time < end * 1e-6))

    code = np.select([time < 10e-6, time < 20e-6, time < 30e-6], [0, -32, 16], 9)
    columns = {"v(start)": between(3, 3.5), "v(busy)": between(3.25, 42.25), "v(done)": between(42.25, 99),
               "v(cal)": between(3.25, 40.25), "v(cmp)": between(15, 25), "v(xtop.load)": np.full(time.size, 0.0209)}
    columns["v(vout)"] = np.where(columns["v(cal)"] > 0, columns["v(cmp)"], 0.0209 - np.where(time < 3e-6, 1.4e-3, 1e-4))
    for bit in range(7):
        columns[f"v(ot{bit})"] = high * (((code % 128) >> bit) & 1)
    names = [name for name in datasheet.MIXED_COLUMNS if name != "time"]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.10e}" for value in [time[row], *(columns[name][row] for name in names)])
              for row in range(time.size)]
    (run / "cal_mixed.dat").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text(f"search_time_us = 39.25\ncal_code = {printed_code}\nresidual_offset_mv = -0.1\n")
    return folder


def test_search_drawing_reads_the_pins(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    path = datasheet.draw_search(datasheet.pyplot(), write_search(tmp_path / "run"))
    print(f"{path}: {path.stat().st_size} bytes")
    assert 0 < path.stat().st_size < datasheet.MAX_BYTES


def test_search_drawing_refuses_another_code(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    with pytest.raises(datasheet.DatasheetError, match="the code ends at 9 here and at 8 in run.log"):
        datasheet.draw_search(datasheet.pyplot(), write_search(tmp_path / "run", printed_code=8))


def test_model_point_gives_both_transresistances():
    point = datasheet.model_point(CASES / "temperature", "tt_1v80_27", -40)
    print(point)
    assert point["vdd"] == 1.8
    assert point["transistor_kohm"] == pytest.approx(1.9608)
    assert point["model_kohm"] == pytest.approx(1.9612)


@pytest.mark.parametrize("name, old, new, message", [
    ("command.log", "model: finished\n", "", "the model bench did not finish"),
    ("command.log", "transistor_vout_v = 0.19608", "transistor_vout_v = 0.19708", "VOUT reads 0.19608 V in chain_100ua.log"),
    ("header.spice", ".temp -40.0", ".temp 27.0", "runs at 27.0 C, not -40 C"),
    ("chain_100ua.log", "iin_a = 0.0001", "iin_a = 0.0002", "the chain ran at 200 uA"),
])
def test_broken_model_point_fails(tmp_path, name, old, new, message):
    shutil.copytree(CASES / "temperature", tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / "tt_1v80_27_temp_-40.0" / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.model_point(tmp_path / "run", "tt_1v80_27", -40)


def test_missing_model_point_fails():
    with pytest.raises(datasheet.DatasheetError, match="did not run at ss_1v62_m40 and -40 C"):
        datasheet.model_point(CASES / "temperature", "ss_1v62_m40", -40)


def test_temperature_rows_give_the_change_from_27_c(tmp_path):
    case = CASES / "temperature" / "spec" / "model" / "tt_1v80_27_temp_-40.0"
    supplies = {"tt_1v80_27": "1.8", "ss_1v62_m40": "1.62", "ff_1v98_105": "1.98"}
    for corner in datasheet.CORNERS:
        for temperature in datasheet.TEMPERATURES:
            # make VOUT rise by 0.1 % a kelvin from 2.0 kohm at 27 C
            vout = 0.2 * (1 + 0.001 * (temperature - 27))
            run = tmp_path / "spec" / "model" / f"{corner}_temp_{float(temperature):.1f}"
            run.mkdir(parents=True)
            (run / "header.spice").write_text(f".temp {float(temperature)}\n.param vdd={supplies[corner]}\n")
            (run / "command.log").write_text((case / "command.log").read_text()
                                             .replace("0.19612", f"{vout:.6g}").replace("0.19608", f"{vout:.6g}"))
            (run / "chain_100ua.log").write_text((case / "chain_100ua.log").read_text().replace("0.19608", f"{vout:.6g}"))
    rows, found, spans = datasheet.temperature_rows(tmp_path)
    print(rows)
    assert found == {"tt_1v80_27": 1.8, "ss_1v62_m40": 1.62, "ff_1v98_105": 1.98}
    assert [row[0] for row in rows] == ["-40", "0", "27", "70", "105"]
    assert rows[2][1] == "2.0000 (+0.00 %)"
    assert rows[0][1] == "1.8660 (-6.70 %)"
    assert spans["ss_1v62_m40"] == (pytest.approx(-6.7), pytest.approx(7.8))


def test_model_runs_keep_three_ngspice_or_fewer():
    # The model bench runs two ngspice itself, and every other bench one.
    assert int(datasheet.JOBS) <= 3
    assert 2 * int(datasheet.MODEL_JOBS) <= 3
    for name, arguments in {**datasheet.SIMS, **datasheet.CAL_SIMS}.items():
        if "model" in arguments:
            assert datasheet.SIM_JOBS.get(name) == datasheet.MODEL_JOBS, name
    assert datasheet.SIM_JOBS["schematic_model"] == datasheet.MODEL_JOBS


def write_mixed(folder, failing=()):
    """Five made-up cal_mixed samples at tt_1v80_27 with their values.csv, some reported as failing."""
    lines = ["row,where,value,unit,netlist"]
    for sample in range(1, 6):
        run = folder / "spec" / "cal_mixed" / f"tt_1v80_27_sample_{sample}"
        run.mkdir(parents=True)
        residual = 1000 if sample in failing else 0.01 * sample
        text = f"search_time_us = 39.25\nresidual_magnitude_mv = {residual}\n"
        if sample in failing:
            text = "macro not running or search not ended at 44 us, so the residual is reported as failing\n" + text
        (run / "run.log").write_text(text)
        lines.append(f"cal_residual_max,tt_1v80_27 sample {sample},{residual},mV,schematic")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return {"cal_mixed": {"folder": str(folder)}}


def test_mixed_cell_gives_the_worst_sample(tmp_path):
    runs = write_mixed(tmp_path)
    cell = datasheet.calibration_cell(runs, "cal_mixed", "residual_magnitude_mv", "run.log", "tt_1v80_27", "mV", 3,
                                      "cal_residual_max")
    assert cell == "0.050 mV"


def test_mixed_cell_names_the_failing_samples(tmp_path):
    runs = write_mixed(tmp_path, failing=(2, 5))
    cell = datasheet.calibration_cell(runs, "cal_mixed", "residual_magnitude_mv", "run.log", "tt_1v80_27", "mV", 3,
                                      "cal_residual_max")
    print(cell)
    assert cell == "0.040 mV, samples 2 and 5 reported as failing"


def test_mixed_cell_refuses_another_judged_value(tmp_path):
    runs = write_mixed(tmp_path)
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("sample 5,0.05", "sample 5,0.06"))
    with pytest.raises(datasheet.DatasheetError, match="reads 0.05 here, and cal_residual_max in values.csv gives 0.06"):
        datasheet.calibration_cell(runs, "cal_mixed", "residual_magnitude_mv", "run.log", "tt_1v80_27", "mV", 3,
                                   "cal_residual_max")


def test_table_joins_the_schematic_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    (tmp_path / "figures").mkdir()
    rows = {"schematic": ["slope_error,tt_1v80_27,0.08,%,schematic",
                          "cal_residual_max,tt_1v80_27 sample 1,0.12,mV,schematic",
                          "cal_residual_max,tt_1v80_27 sample 2,0.07,mV,schematic"],
            "schematic_model": ["model_agreement,tt_1v80_27,0.003,%,schematic"]}
    schematics = []
    for name, lines in rows.items():
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
        schematics.append({"folder": str(tmp_path / name), "command": f"signoff sim {name} --schematic", "started": "today"})
    config = {"corners": ["tt_1v80_27"], "typical": "tt_1v80_27", "rows": [
        {"name": "slope_error", "figure": "transfer.slope_error_pct", "min": -1.0, "max": 1.0, "unit": "%"},
        {"name": "cal_residual_max", "figure": "cal_mixed.residual_magnitude_mv", "samples": 5, "max": 0.3, "unit": "mV"},
        {"name": "model_agreement", "figure": "model.slope_diff_pct", "min": -0.3, "max": 0.3, "unit": "%"}]}
    signoff = {"values": [], "checks": {}, "started": "today", "ended": "today", "verdict": "PASS", "mirror": "extracted"}
    datasheet.write_table(config, signoff, schematics)
    text = (tmp_path / "figures" / "table.rst").read_text()
    print(text)
    assert "``signoff sim schematic --schematic``" in text and "``signoff sim schematic_model --schematic``" in text
    assert "     - 0.08 %" in text and "     - 0.003 %" in text
    assert "     - 0.12 mV (worst of 2)" in text
    assert "sample 1" not in text
