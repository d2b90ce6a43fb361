"""DC model tests"""

import os
import pathlib
import subprocess
import sys

import pytest

from aurim import model

ROOT = pathlib.Path(__file__).resolve().parent.parent


# Mirror term

def test_mirror_error_at_equal_drains():
    # 10 output units over 21.5 reference units at one drain voltage give the ideal ratio
    assert model.mirror_error(10 / 21.5, 0.01, 0.6, 0.6) == pytest.approx(0.0, abs=1e-15)
    assert model.mirror_error(0.466, 0.01, 0.6, 0.6) == pytest.approx(2.15 * 0.466 - 1, rel=1e-12)


def test_mirror_error_from_conductance():
    # OUT 0.5 V above SENSE at 1 %/V raises the output by 0.5 %
    assert model.mirror_error(10 / 21.5, 0.01, 1.1, 0.6) == pytest.approx(0.005, rel=1e-9)

    # OUT below SENSE lowers it by as much
    assert model.mirror_error(10 / 21.5, 0.01, 0.1, 0.6) == pytest.approx(-0.005, rel=1e-9)


# Fold term

def test_fold_error_on_its_line():
    assert model.fold_error(0.2, 0.1, 0.001, 0.3, 0.003) == pytest.approx(0.002, rel=1e-12)
    assert model.fold_error(0.1, 0.1, 0.001, 0.3, 0.003) == pytest.approx(0.001, rel=1e-12)
    assert model.fold_error(0.4, 0.1, 0.001, 0.3, 0.003) == pytest.approx(0.004, rel=1e-12)


def test_fold_error_refuses_one_level():
    with pytest.raises(ValueError, match="no line runs through them"):
        model.fold_error(0.2, 0.1, 0.001, 0.1, 0.003)


# Buffer term

def test_buffer_error_from_loop_gain():
    # A loop gain of 999 with no offset leaves VOUT one part in 1000 low
    assert model.buffer_error(0.1, 999.0, 0.0) == pytest.approx(-0.001, rel=1e-12)
    assert model.buffer_error(0.1, 1.0, 0.0) == pytest.approx(-0.5, rel=1e-12)


def test_buffer_error_from_offset():
    # 1 mV on 100 mV is 1 %, and half that at twice the level
    assert model.buffer_error(0.1, 1e12, 1e-3) == pytest.approx(0.01, rel=1e-9)
    assert model.buffer_error(0.2, 1e12, 1e-3) == pytest.approx(0.005, rel=1e-9)
    assert model.buffer_error(0.1, 1e12, -1e-3) == pytest.approx(-0.01, rel=1e-9)


def test_input_offset_inverts_the_follower():
    gain, offset, level = 3000.0, 0.4e-3, 0.05
    output = gain / (1 + gain) * (level + offset)
    assert model.input_offset(level, output - level, gain) == pytest.approx(offset, rel=1e-9)


def test_decibels_to_gain():
    assert model.decibels_to_gain(60.0) == pytest.approx(1000.0, rel=1e-12)


# Whole chain

def test_output_voltage():
    assert model.output_voltage(100e-6, 4300.0, 0.0, 0.0, 0.0) == pytest.approx(0.2, rel=1e-12)
    expected = 0.2 * 1.01 * 0.99 * 1.02
    assert model.output_voltage(100e-6, 4300.0, 0.01, -0.01, 0.02) == pytest.approx(expected, rel=1e-12)


def test_slope_error():
    # a line 0.1 % steeper than 2 kohm, with an offset that the slope ignores
    vout = [current * 2000.0 * 1.001 + 1e-3 for current in (95e-6, 105e-6)]
    assert model.slope_error(95e-6, vout[0], 105e-6, vout[1], 4300.0) == pytest.approx(0.001, rel=1e-6)


def blocks(offset_mv=0.0, gain_db=80.0):
    """Block-bench figures whose terms are worked out by hand in the tests."""
    return {
        "mirror": {"ratio_at_sense": 10 / 21.5, "out_conductance_mid_per_v": 0.004, "x_v": 0.85, "sense_v": 0.6},
        "fold": {"load_ohm": 4300.0, "load_low_v": 0.15, "gain_error_load_low_pct": 0.06,
                 "load_high_v": 0.25, "gain_error_load_high_pct": 0.04},
        "buffer": {"inp_low_v": 0.15, "offset_low_mv": offset_mv, "loop_gain_low_db": gain_db,
                   "inp_high_v": 0.25, "offset_high_mv": offset_mv, "loop_gain_high_db": gain_db},
    }


def test_terms_worked_out():
    print("test_model: terms at 100 uA from hand-made block figures")
    result = model.terms(blocks(gain_db=200.0), 100e-6)

    # 0.4 %/V over 0.25 V
    assert result["mirror"] == pytest.approx(0.001, rel=1e-9)

    # LOAD sits at 0.2 V times 1.001, on the line from 0.06 % at 0.15 V to 0.04 % at 0.25 V
    load = 0.2 * 1.001
    fold = 0.0006 - 0.0002 * (load - 0.15) / 0.1
    assert result["fold"] == pytest.approx(fold, rel=1e-9)

    # the buffer is ideal, so VOUT is the load voltage
    assert result["buffer"] == pytest.approx(0.0, abs=1e-9)
    assert result["vout"] == pytest.approx(load * (1 + fold), rel=1e-9)


def test_terms_buffer_offset_sign():
    # a positive offset of VOUT over INP raises VOUT
    result = model.terms(blocks(offset_mv=0.1, gain_db=200.0), 100e-6)
    assert result["buffer"] == pytest.approx(1e-4 / result["load_v"], rel=1e-6)
    assert result["buffer"] > 0


# Block bench runs

def test_parse_figures():
    text = "Doing analysis\nx_v = 0.770462\nratio = 0.4658\n"
    assert model.parse_figures(text, ["x_v", "ratio"], "mirror_dc") == {"x_v": 0.770462, "ratio": 0.4658}


@pytest.mark.parametrize(
    "text, message",
    [
        ("ratio = 0.4658\n", "mirror_dc printed no 'x_v = number' line"),
        ("x_v = 0.77e\nratio = 0.4658\n", "x_v = '0.77e', which is not a number"),
        ("x_v = nan\nratio = 0.4658\n", "x_v = nan, which is not finite"),
    ],
)
def test_parse_figures_refuses(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.parse_figures(text, ["x_v", "ratio"], "mirror_dc")


def fake_ngspice(folder, output, status=0):
    """An ngspice stand-in on PATH that prints output and exits with status."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_run_deck_garbled_figure(tmp_path, monkeypatch):
    print("test_model: a block bench that prints a garbled figure")
    lines = "".join(f"{name} = 0.5\n" for name in model.FIGURES["mirror"]).replace("x_v = 0.5", "x_v = 0.5.1")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, lines))
    with pytest.raises(model.ModelError, match=r"mirror_dc.sp at 100 uA printed x_v = '0.5.1'"):
        model.run_deck(tmp_path, "header.spice", "cells.spice", "mirror", 100e-6)


def test_run_deck_missing_figure(tmp_path, monkeypatch):
    lines = "".join(f"{name} = 0.5\n" for name in model.FIGURES["fold"] if name != "load_ohm")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, lines))
    with pytest.raises(model.ModelError, match=r"fold_dc.sp at 5 uA printed no 'load_ohm = number' line"):
        model.run_deck(tmp_path, "header.spice", "cells.spice", "fold", 5e-6)


def test_run_deck_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Error: unknown subckt\n", status=1))
    with pytest.raises(model.ModelError, match="ngspice failed on"):
        model.run_deck(tmp_path, "header.spice", "cells.spice", "buffer", 100e-6)


def test_check_joins():
    chain = {"sense_v": 0.63, "vcasn_v": 0.77, "x_v": 0.77, "ibias_v": 0.73}
    runs = {
        "chain": chain,
        "mirror": {"sense_v": 0.63, "vcasn_v": 0.771, "x_v": 0.77, "held_vcasn_v": 0.77},
        "fold": {"sense_v": 0.63, "vcasn_v": 0.77, "x_v": 0.77, "forced_x_v": 0.77},
        "buffer": {"sense_v": 0.63, "vcasn_v": 0.77, "ibias_v": 0.73, "twin_ibias_v": 0.73},
    }
    model.check_joins(runs, 100e-6)

    # VCASN held 0.23 V too high, as a bench on an ideal 1.0 V source would
    runs["mirror"]["vcasn_v"] = 1.0
    with pytest.raises(model.ModelError, match=r"mirror_dc.sp at 100 uA has vcasn_v = 1 V .* 230 mV apart"):
        model.check_joins(runs, 100e-6)


def test_spice_current():
    assert model.spice_current("1e-4") == pytest.approx(1e-4, rel=1e-12)
    assert model.spice_current("100u") == pytest.approx(1e-4, rel=1e-12)
    assert model.spice_current("5uA") == pytest.approx(5e-6, rel=1e-12)
    with pytest.raises(model.ModelError, match="is not a current"):
        model.spice_current("lots")


# Command line

@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--iin", "1e-3", "--vdd", "1.8", "--temp", "27"], "--iin 0.001 A is outside the specification's 5e-06 to 0.0002 A"),
        (["--iin", "2e-6", "--vdd", "1.8", "--temp", "27"], "--iin 2e-06 A is outside"),
        (["--iin", "1e-4", "--vdd", "2.5", "--temp", "27"], "--vdd 2.5 V is outside the specification's 1.62 to 1.98 V"),
        (["--iin", "1e-4", "--vdd", "1.8", "--temp", "125"], "--temp 125 C is outside the specification's -40 to 105 C"),
        (["--iin", "1e-4", "--vdd", "1.8", "--temp", "27", "--process", "nokit"], "--process nokit is unknown"),
        (["--iin", "nan", "--vdd", "1.8", "--temp", "27"], "--iin nan A is outside"),
    ],
)
def test_command_line_refuses(arguments, message):
    print(f"test_model: python -m aurim.model {' '.join(arguments)}")
    result = subprocess.run([sys.executable, "-m", "aurim.model"] + arguments, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
