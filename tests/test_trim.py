"""Offset trim figure tests"""

import numpy as np
import pytest

from aurim import trim

from . import printed

CODES = np.arange(-64, 64)


def write(path, code, offset, vcasn=0.77):
    printed.write(path, {"code": np.asarray(code, dtype=float), "offset_mv": np.asarray(offset, dtype=float),
                         "vcasn": np.full(len(code), vcasn)})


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
