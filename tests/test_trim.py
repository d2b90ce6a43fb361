"""Offset trim figure tests"""

import numpy as np
import pytest

from aurim import trim

from . import printed

CODES = np.arange(-64, 64)


# first stage with n UT = 60 mV, a 20 uA tail and 0.96 uA in XMtrim_sink, so that the model's step is 0.16 mV
POINT = {"side_gm": 10e-6 / 0.06, "side_id": 10e-6, "tail_id": 20e-6, "sink_id": 0.96e-6}


def write(path, code, offset, vcasn=0.77, point=None):
    printed.write(path, {"code": np.asarray(code, dtype=float), "offset_mv": np.asarray(offset, dtype=float),
                         "vcasn": np.full(len(code), vcasn)})
    write_point(path.parent / trim.POINT_LOG, point or POINT)


def write_point(path, point):
    """The first stage's log as ngspice prints it, with its echo lines among others."""
    lines = ["Circuit: AURIM offset trim", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.12g}" for name, value in point.items()]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: values[-1] for name, values in printed.figures(text).items()}


def ramp(step=0.16, zero=-0.03, bow=0.0):
    """Offsets of a monotonic DAC, with an optional gain bow that grows with |code|."""
    return zero + step * CODES * (1.0 + bow * np.abs(CODES) / 64)


# Known answers

def test_even_ramp(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, ramp())
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_min"] == pytest.approx(0.16, abs=1e-9)
    assert found["trim_step_max"] == pytest.approx(0.16, abs=1e-9)
    assert found["trim_range"] == pytest.approx(63 * 0.16, abs=1e-9)
    assert found["trim_lsb_negative"] == pytest.approx(0.16, abs=1e-9)
    assert found["trim_step_zero"] == pytest.approx(0.16, abs=1e-9)


def test_bowed_ramp_gives_both_extremes(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, ramp(bow=0.1))
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    steps = np.diff(ramp(bow=0.1))
    assert found["trim_step_min"] == pytest.approx(steps.min(), abs=1e-9)
    assert found["trim_step_max"] == pytest.approx(steps.max(), abs=1e-9)
    assert found["trim_step_max"] > 1.15 * found["trim_step_min"]


def test_swapped_sign_bit_fails(tmp_path, capsys):
    # The sign bit steers to the wrong side, so a negative code moves VOUT up by |code| steps.
    offsets = ramp()
    offsets[:64] = ramp()[64] + 0.16 * np.abs(CODES[:64])
    write(tmp_path / "trim.dat", CODES, offsets)
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_min"] < 0
    assert found["trim_step_zero"] == pytest.approx(-0.16, abs=1e-9)


def test_one_missing_unit_shows_as_small_step(tmp_path, capsys):
    offsets = ramp()
    offsets[64 + 32:] -= 0.12
    write(tmp_path / "trim.dat", CODES, offsets)
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_min"] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("short_end", ["negative", "positive"])
def test_range_takes_the_shorter_end(tmp_path, capsys, short_end):
    offsets = ramp()
    if short_end == "negative":
        offsets[:64] = ramp(step=0.1)[:64] + (ramp()[64] - ramp(step=0.1)[64])
        expected = 6.4
    else:
        offsets[64:] = ramp(step=0.1)[64:] + (ramp()[64] - ramp(step=0.1)[64])
        expected = 6.3
    write(tmp_path / "trim.dat", CODES, offsets)
    trim.report(tmp_path)
    assert figures(capsys.readouterr().out)["trim_range"] == pytest.approx(expected, abs=1e-9)


def test_order_of_rows_does_not_matter(tmp_path, capsys):
    order = np.random.default_rng(7).permutation(CODES.size)
    write(tmp_path / "trim.dat", CODES[order], ramp(bow=0.1)[order])
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_min"] == pytest.approx(np.diff(ramp(bow=0.1)).min(), abs=1e-9)


def test_dead_bias_reports_failing_figures(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, ramp(), vcasn=0.01)
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_min"] == 0 and found["trim_range"] == 0
    assert found["trim_step_max"] == 1000


# Model's step

def test_model_step_on_its_own_ramp(tmp_path, capsys):
    print("test_trim: the model's step against a ramp of exactly that step")
    write(tmp_path / "trim.dat", CODES, ramp())
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_model_step_mv"] == pytest.approx(0.16, rel=1e-9)
    assert found["trim_step_mean"] == pytest.approx(0.16, rel=1e-9)
    assert found["trim_model_diff_pct"] == pytest.approx(0.0, abs=1e-6)


def test_model_step_against_a_larger_step(tmp_path, capsys):
    # the bench's steps 5 % larger put the model 4.76 % below, within the post's six printed digits
    write(tmp_path / "trim.dat", CODES, ramp(step=0.168))
    trim.report(tmp_path)
    assert figures(capsys.readouterr().out)["trim_model_diff_pct"] == pytest.approx(100 * (0.16 / 0.168 - 1), rel=1e-5)


def test_mean_step_spans_the_whole_range(tmp_path, capsys):
    # a bow makes the end steps larger, and the mean step is the secant from -64 to 63
    offsets = ramp(bow=0.1)
    write(tmp_path / "trim.dat", CODES, offsets)
    trim.report(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["trim_step_mean"] == pytest.approx((offsets[-1] - offsets[0]) / 127, rel=1e-5)
    assert found["trim_model_diff_pct"] == pytest.approx(100 * (0.16 / found["trim_step_mean"] - 1), rel=1e-4)


def test_model_step_reads_the_first_value(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, ramp())

    # a second tail line after the first one, as a rerun appended to the log would give
    log = tmp_path / trim.POINT_LOG
    log.write_text(log.read_text() + f"tail_id = {2 * POINT['tail_id']:g}\n")
    trim.report(tmp_path)
    assert figures(capsys.readouterr().out)["trim_model_step_mv"] == pytest.approx(0.16, rel=1e-5)


def test_flat_sweep_fails_the_model_row(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, np.full(CODES.size, -0.03))
    trim.report(tmp_path)
    output = capsys.readouterr().out
    assert "reported as failing" in output
    assert figures(output)["trim_model_diff_pct"] == trim.FAILING_DIFF_PCT


def test_dead_bias_fails_the_model_row(tmp_path, capsys):
    write(tmp_path / "trim.dat", CODES, ramp(), vcasn=0.01)
    trim.report(tmp_path)
    assert figures(capsys.readouterr().out)["trim_model_diff_pct"] == trim.FAILING_DIFF_PCT


# Broken input

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="trim.dat"):
        trim.report(tmp_path)


def test_garbled_file(tmp_path):
    (tmp_path / "trim.dat").write_text(" code offset_mv vcasn\n 0 abc 0.7\n 1 0.1 0.7\n")
    with pytest.raises(ValueError, match="not a number"):
        trim.report(tmp_path)


def test_missing_code(tmp_path):
    write(tmp_path / "trim.dat", CODES[:-1], ramp()[:-1])
    with pytest.raises(ValueError, match="once each"):
        trim.report(tmp_path)


def test_repeated_code(tmp_path):
    code = CODES.copy()
    code[10] = code[11]
    write(tmp_path / "trim.dat", code, ramp())
    with pytest.raises(ValueError, match="once each"):
        trim.report(tmp_path)


def test_fractional_code():
    with pytest.raises(ValueError, match="integer"):
        trim.offsets_by_code(CODES + 0.5, ramp())


def test_missing_point_file(tmp_path, capsys):
    print("test_trim: a sweep without its first stage's log")
    write(tmp_path / "trim.dat", CODES, ramp())
    (tmp_path / trim.POINT_LOG).unlink()
    with pytest.raises(ValueError, match="trim_first_stage.log is missing"):
        trim.report(tmp_path)
    assert "trim_model_diff_pct" not in capsys.readouterr().out


def test_point_log_with_a_garbled_value(tmp_path):
    write(tmp_path / "trim.dat", CODES, ramp())
    log = tmp_path / trim.POINT_LOG
    log.write_text(log.read_text().replace("side_id = 1e-05\n", "side_id = 1e-05.2\n"))
    with pytest.raises(ValueError, match="side_id = '1e-05.2', which is not a number"):
        trim.report(tmp_path)


def test_point_log_missing_a_figure(tmp_path):
    write(tmp_path / "trim.dat", CODES, ramp())
    write_point(tmp_path / trim.POINT_LOG, {name: POINT[name] for name in ("side_gm", "side_id", "tail_id")})
    with pytest.raises(ValueError, match="printed no 'sink_id = number' line"):
        trim.report(tmp_path)


def test_point_log_with_a_dead_pair(tmp_path):
    write(tmp_path / "trim.dat", CODES, ramp(), point=dict(POINT, side_gm=0.0))
    with pytest.raises(ValueError, match="side_gm must be positive"):
        trim.report(tmp_path)
