"""DC model tests"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from aurim import budget, decks, model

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


# Calibrated mode

# first stage with n UT = 60 mV, a 20 uA tail and 0.96 uA in XMtrim_sink, so that the step is 0.16 mV
FIRST_STAGE = {"pair_side_gm_s": 10e-6 / 0.06, "pair_side_id_a": 10e-6, "tail_id_a": 20e-6,
               "bottom_gm_s": 180e-6, "top_gm_s": 80e-6, "trim_sink_id_a": 0.96e-6}


def test_trim_step_from_the_first_stage():
    # 2 x 60 mV x 26.7 nA / 20 uA
    assert model.trim_step(10e-6, 10e-6 / 0.06, 0.96e-6 / 36, 20e-6) == pytest.approx(0.16e-3, rel=1e-12)
    assert model.buffer_trim_step(FIRST_STAGE) == pytest.approx(0.16e-3, rel=1e-12)


def test_trim_step_is_one_unit_over_one_side():
    # with the tail split evenly, the step is I_trim / gm_side at any inversion
    for side_gm in (100e-6, 165e-6, 300e-6):
        assert model.trim_step(10e-6, side_gm, 26e-9, 20e-6) == pytest.approx(26e-9 / side_gm, rel=1e-12)


def test_trim_step_follows_the_slope_voltage():
    # n UT from 50 to 70 mV, as from -40 to 105 C, moves the step by 1.4
    cold = model.trim_step(10e-6, 10e-6 / 0.05, 26e-9, 20e-6)
    hot = model.trim_step(10e-6, 10e-6 / 0.07, 26e-9, 20e-6)
    assert hot / cold == pytest.approx(1.4, rel=1e-12)


def test_trim_unit_current():
    assert model.trim_unit_current(0.936e-6) == pytest.approx(26e-9, rel=1e-12)


@pytest.mark.parametrize(
    "arguments, name",
    [
        ((0.0, 1e-4, 26e-9, 20e-6), "side_current must be positive"),
        ((10e-6, -1e-4, 26e-9, 20e-6), "side_gm must be positive"),
        ((10e-6, 1e-4, 0.0, 20e-6), "unit_current must be positive"),
        ((10e-6, 1e-4, 26e-9, float("nan")), "tail_current must be finite"),
    ],
)
def test_trim_step_refuses(arguments, name):
    with pytest.raises(ValueError, match=name):
        model.trim_step(*arguments)


def test_residual_of_a_search():
    step = 0.16e-3
    assert model.residual_mean(step) == pytest.approx(-0.08e-3, rel=1e-12)
    assert model.residual_sigma(step) == pytest.approx(0.16e-3 / math.sqrt(12), rel=1e-12)
    assert model.residual_largest(step) == step
    with pytest.raises(ValueError, match="step must be positive"):
        model.residual_sigma(0.0)


def test_residual_against_a_sampled_search():
    print("test_model: 20000 fixed-seed offsets through the search's rule")
    step = 0.16e-3
    offsets = np.random.default_rng(11).normal(0.0, 1.7e-3, 20000)

    # keep the largest code whose offset is not positive
    codes = np.floor(-offsets / step)
    residuals = offsets + codes * step
    assert np.all(residuals <= 0) and np.all(residuals > -step)
    assert residuals.mean() == pytest.approx(model.residual_mean(step), rel=0.02)
    assert residuals.std() == pytest.approx(model.residual_sigma(step), rel=0.02)
    assert np.abs(residuals).max() <= model.residual_largest(step)


def test_pair_alone():
    # two W 50 L 0.3 devices a side give 1.51 mV
    side = model.side_vth_sigma(model.pfet_vth_sigma(50, 0.3), 2)
    assert side == pytest.approx(5.856e-3 / math.sqrt(100 * 0.3), rel=1e-12)
    assert model.offset_sigma(side, 165e-6, []) == pytest.approx(1.512e-3, rel=1e-3)


def test_offset_sigma_weights_loads_by_gm():
    # a load at the pair's gm counts in full, one at half the gm with twice the sigma the same
    assert model.offset_sigma(1e-3, 100e-6, [(100e-6, 1e-3)]) == pytest.approx(2e-3, rel=1e-12)
    assert model.offset_sigma(1e-3, 100e-6, [(50e-6, 2e-3)]) == pytest.approx(2e-3, rel=1e-12)
    with pytest.raises(ValueError, match="load gm must be positive"):
        model.offset_sigma(1e-3, 100e-6, [(0.0, 1e-3)])


def test_buffer_offset_sigma_from_buffer_dc():
    # buffer_dc's first stage at tt_1v80_27 and 100 uA
    buffer = {"pair_side_gm_s": 164.3e-6, "bottom_gm_s": 181.2e-6, "top_gm_s": 81.9e-6}
    pair = 5.856e-3 / math.sqrt(100 * 0.3)
    bottom = budget.nfet_vth_sigma(15, 3) * 181.2 / 164.3
    top = 5.856e-3 / math.sqrt(67 * 2.5) * 81.9 / 164.3
    expected = math.sqrt(2 * (pair**2 + bottom**2 + top**2))
    assert model.buffer_offset_sigma(buffer) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.73e-3, rel=1e-3)


def test_offset_error():
    # 1 mV on 20 mV is 5 %
    assert model.offset_error(1e-3, 20e-3) == pytest.approx(0.05, rel=1e-12)
    with pytest.raises(ValueError, match="vout must be positive"):
        model.offset_error(1e-3, 0.0)


def test_terms_with_the_offset_after_a_search():
    result = model.terms(blocks(offset_mv=0.1, gain_db=200.0), 100e-6, offset_v=-0.08e-3)
    assert result["buffer"] == pytest.approx(-0.08e-3 / result["load_v"], rel=1e-6)


def runs_at(*currents):
    runs = {}
    for iin in currents:
        runs[iin] = blocks(offset_mv=0.1, gain_db=200.0)
        runs[iin]["buffer"].update(FIRST_STAGE)
    return runs


def test_calibration_at_10ua():
    print("test_model: error before and after a search at 10 uA from hand-made block figures")
    runs = runs_at(10e-6)
    found = model.calibration(runs, 10e-6)
    untrimmed = model.terms(runs[10e-6], 10e-6)
    calibrated = model.terms(runs[10e-6], 10e-6, offset_v=-0.08e-3)
    assert found["step"] == pytest.approx(0.16e-3, rel=1e-12)
    assert found["offset_sigma"] == pytest.approx(model.buffer_offset_sigma(FIRST_STAGE), rel=1e-12)
    assert found["untrimmed_spread"] == pytest.approx(3 * found["offset_sigma"] / untrimmed["vout"], rel=1e-12)
    assert found["calibrated_spread"] == pytest.approx(3 * 0.16e-3 / math.sqrt(12) / calibrated["vout"], rel=1e-12)

    # the search trades the +0.1 mV offset for the residual's -0.08 mV on about 20 mV
    assert found["calibrated"] - found["untrimmed"] == pytest.approx(-0.18e-3 / untrimmed["load_v"], rel=0.01)


def test_low_end_figures():
    figures = {name: float(value) for name, value in model.low_end_figures(runs_at(5e-6, 10e-6)).items()}

    # VOUT halves from 10 to 5 uA, so the spread doubles
    doubled = 2 * figures["model_untrimmed_3sigma_10ua_pct"]
    assert figures["model_untrimmed_3sigma_5ua_pct"] == pytest.approx(doubled, rel=0.01)
    for mode in ("untrimmed", "calibrated"):
        worst = max(abs(figures[f"model_{mode}_error_{tag}_pct"]) + figures[f"model_{mode}_3sigma_{tag}_pct"]
                    for tag in ("5ua", "10ua"))
        assert figures[f"model_low_end_{mode}_pct"] == pytest.approx(worst, rel=1e-5)
    assert figures["model_low_end_calibrated_pct"] < figures["model_low_end_untrimmed_pct"] / 10


def test_calibration_figures_give_every_printed_line():
    figures = model.calibration_figures(runs_at(100e-6), 100e-6)
    assert set(model.CALIBRATION_LINES) <= set(figures)
    assert float(figures["model_trim_step_mv"]) == pytest.approx(0.16, rel=1e-5)
    assert float(figures["model_residual_sigma_mv"]) == pytest.approx(0.16 / math.sqrt(12), rel=1e-5)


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


def test_run_deck_missing_first_stage(tmp_path, monkeypatch):
    lines = "".join(f"{name} = 0.5\n" for name in model.FIGURES["first_stage"] if name != "trim_sink_id_a")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, lines))
    with pytest.raises(model.ModelError, match=r"buffer_dc.sp at 10 uA printed no 'trim_sink_id_a = number' line"):
        model.run_deck(tmp_path, "header.spice", "cells.spice", "first_stage", 10e-6)


def test_first_stage_reads_the_schematic_buffer(tmp_path):
    print("test_model: the first stage's deck switches to its devices, and its netlist holds the schematic buffer")
    deck = decks.block_deck(ROOT / model.BLOCKS["first_stage"], "header.spice", "cells.spice", 1e-4,
                            model.SETTINGS["first_stage"])
    assert re.search(r"(?m)^\.param iin=0\.0001 design_figures=0 device_figures=1$", deck)
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* cells\n.subckt aurim_buffer INP INN OUT\nX0 a b c d sky130_fd_pr__pfet_01v8\n.ends\n"
                         ".subckt aurim_load TOP VSS\nR1 TOP VSS 4.3k\n.ends\n")
    netlists = model.block_netlists(tmp_path, extracted)
    assert netlists["buffer"] == extracted
    text = netlists["first_stage"].read_text()
    assert "X0 a b c d" not in text and ".subckt aurim_load" in text
    assert len(re.findall(r"(?im)^\.subckt aurim_buffer ", text)) == 1
    assert "XMtrim_sink" in text


def test_schematic_needs_the_cell(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* cells\n.subckt aurim_load TOP VSS\nR1 TOP VSS 4.3k\n.ends\n")
    with pytest.raises(model.ModelError, match="defines aurim_buffer 0 times, not once"):
        model.block_netlists(tmp_path, extracted)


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
