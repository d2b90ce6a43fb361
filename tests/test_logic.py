"""Offset search logic bench tests"""

import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from aurim import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path("tests/cases")
BENCH = ["tb/aurim_macro_model.sv", "tb/aurim_cal_tb.sv"]


def run(tmp_path, sources=(), path=None):
    """Run the bench's command from the project's root, as the sign-off tool does."""
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        environment["PATH"] = str(path)
    result = subprocess.run([sys.executable, "-m", "aurim.logic", *map(str, sources)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = logic.FIGURE_LINE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def assert_failed(result, says):
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert says in result.stderr


def case_count_row():
    rows = tomllib.loads((ROOT / "signoff/aurim.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "logic_cases")["min"]


# Known answer

def test_committed_search_passes_every_case(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"logic_failures": ["0"], "logic_cases": [str(case_count_row())]}
    assert "FAIL" not in result.stdout
    assert (tmp_path / "run" / "logic.log").is_file()


# Unknown outputs

def test_floating_done_gives_failures(tmp_path):
    result = run(tmp_path, BENCH + [CASES / "logic_x_output.sv"])
    assert result.returncode == 0
    found = figures(result.stdout)
    assert int(found["logic_failures"][0]) > 0
    assert "unknown output" in result.stdout
    assert "DONE z" in result.stdout


# Tools and sources

def test_missing_iverilog_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    assert_failed(run(tmp_path, path=tmp_path / "bin"), "iverilog is not on PATH")


def test_missing_vvp_fails(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, so this test can't run")
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "iverilog").symlink_to(iverilog)
    assert_failed(run(tmp_path, path=tmp_path / "bin"), "vvp is not on PATH")


def test_missing_source_fails(tmp_path):
    assert_failed(run(tmp_path, BENCH + [CASES / "no_such_logic.sv"]), "no_such_logic.sv is missing")


def test_compile_error_fails(tmp_path):
    result = run(tmp_path, [CASES / "logic_broken.sv"])
    assert_failed(result, "iverilog ended with status")
    assert "syntax error" in result.stdout
    assert not (tmp_path / "run" / "logic.vvp").exists()


def test_crash_fails_despite_clean_figures(tmp_path):
    assert_failed(run(tmp_path, [CASES / "logic_crash.sv"]), "vvp ended with status 1")


# Figure lines

def test_missing_figure_fails(tmp_path):
    assert_failed(run(tmp_path, [CASES / "logic_no_cases.sv"]), "no logic_cases line")


def test_garbled_figure_fails(tmp_path):
    assert_failed(run(tmp_path, [CASES / "logic_garbled.sv"]), "'logic_cases = 27x', which is not a whole count")


def test_doubled_figure_fails(tmp_path):
    assert_failed(run(tmp_path, [CASES / "logic_twice.sv"]), "logic_failures twice")


@pytest.mark.parametrize("lines, says", [
    (["logic_failures = 0", "logic_cases = 12", "logic_slack = 3"], "unexpected figure line"),
    (["logic_failures = -1", "logic_cases = 12"], "not a whole count"),
    (["logic_failures = 0.0", "logic_cases = 12"], "not a whole count"),
    (["logic_failures =", "logic_cases = 12"], "not a whole count"),
    ([], "no logic_failures and no logic_cases line"),
])
def test_figure_lines_refused(lines, says):
    with pytest.raises(logic.LogicError, match=says):
        logic.figures(lines)


def test_figure_lines_in_either_order():
    assert logic.figures(["logic_cases = 12", "logic_failures = 3"]) == {"logic_failures": 3, "logic_cases": 12}
    assert logic.figures(["logic_failures = 3", "logic_cases = 12"]) == {"logic_failures": 3, "logic_cases": 12}
