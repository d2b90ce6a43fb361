"""Flow report reader tests"""

from pathlib import Path

import pytest

from aurim import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Routing DRC

def test_route_report_counts_every_violation():
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_clean_route_reads_zero():
    assert flow.route_violations("", case("route_clean.log")) == 0


def test_empty_report_against_a_count_fails():
    print("test: an empty DRC report while the router's log ends with 3")
    with pytest.raises(ValueError, match="lists 0 violations"):
        flow.route_violations("", case("route.log"))


def test_route_log_without_a_count_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ValueError, match="no final violation count"):
        flow.route_violations("", log)


def test_garbled_route_report_fails():
    report = case("route_drc.rpt").replace("violation type: Metal Spacing", "violation tpye: Metal Spacing")
    with pytest.raises(ValueError, match="not a violation's"):
        flow.route_violations(report, case("route.log"))


# Corner sessions

def test_slow_session_reads_every_figure():
    found = flow.read_measure(case("measure_slow.log"), layout=True)
    print(f"test: {found}")
    assert found["corner"] == "slow"
    assert found["setup_slack_s"] == pytest.approx(9.5e-9)
    assert found["hold_slack_s"] == pytest.approx(2.5e-10)
    assert found["cap_violations"] == 1
    assert (found["cells"], found["fill"], found["tap"], found["decap"]) == (205, 380, 52, 0)


def test_summary_takes_the_worse_corner():
    slow = flow.read_measure(case("measure_slow.log"), layout=True)
    fast = flow.read_measure(case("measure_fast.log"), layout=False)
    found = flow.summary(slow, fast, 3)
    assert list(found) == ["flow_setup_slack_slow_ns", "flow_hold_slack_slow_ns", "flow_setup_slack_fast_ns",
                           "flow_hold_slack_fast_ns", "flow_drc_violations", "flow_antenna_violations",
                           "flow_slew_violations", "flow_cap_violations", "flow_fanout_violations", "flow_cells"]
    assert found["flow_setup_slack_fast_ns"] == pytest.approx(9.75)
    assert found["flow_hold_slack_fast_ns"] == pytest.approx(0.125)
    assert (found["flow_slew_violations"], found["flow_cap_violations"], found["flow_fanout_violations"]) == (2, 1, 0)
    assert (found["flow_drc_violations"], found["flow_cells"]) == (3, 205)


def test_fast_session_lacks_the_layout():
    with pytest.raises(ValueError, match="antenna_violations"):
        flow.read_measure(case("measure_fast.log"), layout=True)


@pytest.mark.parametrize("line", ["measure antenna_violations 0", "measure cells 205", "measure hold_slack_s 2.5e-10",
                                  "measure end 1"])
def test_missing_figure_fails(line):
    print(f"test: dropping {line!r}")
    text = case("measure_slow.log").replace(line + "\n", "")
    with pytest.raises(ValueError, match="printed no"):
        flow.read_measure(text, layout=True)


@pytest.mark.parametrize("value", ["INF", "nan", "-inf", "", "0.2 ns", "1e30", "-1e30"])
def test_unreadable_slack_fails(value):
    print(f"test: hold slack printed as {value!r}")
    text = case("measure_slow.log").replace("measure hold_slack_s 2.5e-10", f"measure hold_slack_s {value}".rstrip())
    with pytest.raises(ValueError):
        flow.read_measure(text, layout=True)


@pytest.mark.parametrize("value", ["-1", "0.5", "many"])
def test_count_that_is_no_count_fails(value):
    text = case("measure_slow.log").replace("measure slew_violations 0", f"measure slew_violations {value}")
    with pytest.raises(ValueError):
        flow.read_measure(text, layout=True)


def test_repeated_figure_fails():
    text = case("measure_fast.log") + "measure cap_violations 0\n"
    with pytest.raises(ValueError, match="twice"):
        flow.read_measure(text, layout=False)


def test_timer_warning_is_a_fault():
    text = case("measure_fast.log") + "[WARNING STA-0366] port 'STRAT' not found.\n"
    assert flow.session_faults(text) == ["[WARNING STA-0366] port 'STRAT' not found."]
    assert flow.session_faults(case("measure_slow.log")) == []


# Flow variables and results

def test_flow_variable_without_a_value_fails():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: \n"
    with pytest.raises(ValueError, match="SLOW_LIB_FILES"):
        flow.flow_variables(text, ("CORNERS", "SLOW_LIB_FILES"))


def test_missing_final_design_fails(tmp_path, monkeypatch):
    print("test: a flow that ends without writing its results")
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (cells) { }\n")
    work = tmp_path / "flow"
    folders = {name: [str(work / name.lower())] for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR")}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "read_variables", lambda *_: dict(folders, CORNERS=["slow", "fast"],
                                                               SLOW_LIB_FILES=[str(liberty)], FAST_LIB_FILES=[str(liberty)]))
    monkeypatch.setattr(flow, "run_steps", lambda *_: None)
    with pytest.raises(OSError, match="the flow left no .*6_final.odb"):
        flow.main([])
