"""wrdata reader tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from aurim import wrdata

CASES = Path(__file__).parent / "cases"
CORNER_HZ = 1.0 / (2.0 * np.pi * 1e3 * 1e-9)
TAU = 1e3 * 1e-9


def write(tmp_path, text, name="bench.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Simulator output

def test_ac_complex_vectors():
    data = wrdata.read(CASES / "rc_lowpass_ac.dat", ["frequency", "V(OUT)", "v(in)"])
    freq = data["frequency"]
    assert freq.dtype == float
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8)

    # Compare with the single-pole response
    expected = 1.0 / (1.0 + 1j * freq / CORNER_HZ)
    assert np.iscomplexobj(data["V(OUT)"])
    assert np.allclose(data["V(OUT)"], expected, rtol=1e-6, atol=1e-9)
    assert np.allclose(data["v(in)"], 1.0 + 0.0j)


def test_tran_real_vectors():
    data = wrdata.read(CASES / "rc_lowpass_tran.dat", ["time", "v(out)"])
    time, out = data["time"], data["v(out)"]
    assert not np.iscomplexobj(out)
    assert time[-1] == pytest.approx(10e-6)

    # Check the step response two time constants after the edge
    index = np.argmin(np.abs(time - 3e-6))
    expected = 1.0 - np.exp(-(time[index] - 1.0005e-6) / TAU)
    assert out[index] == pytest.approx(expected, abs=2e-3)


def test_noise_density():
    data = wrdata.read(CASES / "rc_lowpass_noise.dat", ["frequency", "onoise_spectrum"])
    thermal = np.sqrt(4.0 * 1.380649e-23 * 300.15 * 1e3)
    assert data["onoise_spectrum"][0] == pytest.approx(thermal, rel=1e-4)


# Column layout

def test_complex_columns_real_first(tmp_path):
    path = write(tmp_path, " frequency v(a) v(a) v(b)\n 1 2 3 4\n 10 5 -6 7\n")
    data = wrdata.read(path, ["v(a)", "v(b)", "frequency"])
    assert np.array_equal(data["v(a)"], [2 + 3j, 5 - 6j])
    assert np.array_equal(data["v(b)"], [4.0, 7.0])
    assert np.array_equal(data["frequency"], [1.0, 10.0])


def test_keys_follow_request(tmp_path):
    path = write(tmp_path, "time V(Out)\n0 1\n1 2\n")
    assert list(wrdata.read(path, ["v(out)"])) == ["v(out)"]


# Bad files

@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n\n", "empty file"),
        ("time v(out)\n", "0 data rows"),
        ("time v(out)\n0 1\n", "1 data rows"),
        ("0 1\n1 2\n2 3\n", "not a header"),
        ("time v(out)\n0 1\n1 2 3\n", "line 3 has 3 fields"),
        ("time v(out)\n0 1\n1 2.0.1\n", "'2.0.1' is not a number"),
        ("time v(out)\n0 1\n1 1_0\n", "'1_0' is not a number"),
        ("time v(out)\n0 1\n1 nan\n", "not finite on line 3"),
        ("time v(out)\n0 1\n1 -inf\n", "not finite on line 3"),
        ("time v(out)\n0 1\n\n1 2\n", "blank line 3"),
        ("time v(out) time v(in)\n0 1 0 1\n1 2 1 2\n", "wr_singlescale"),
        ("time v(in)\n0 1\n1 2\n", "no vector 'v(out)'"),
    ],
)
def test_bad_file(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(ValueError, match=r"bench\.dat.*" + re.escape(message)):
        wrdata.read(path, ["v(out)"])


def test_nan_outside_request_is_ignored(tmp_path):
    path = write(tmp_path, "time v(out) v(in)\n0 1 nan\n1 2 3\n")
    assert np.array_equal(wrdata.read(path, ["v(out)"])["v(out)"], [1.0, 2.0])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="absent.dat: no such file"):
        wrdata.read(tmp_path / "absent.dat", ["time"])


def test_bad_names(tmp_path):
    path = write(tmp_path, "time v(out)\n0 1\n1 2\n")
    with pytest.raises(ValueError, match="not the string"):
        wrdata.read(path, "v(out)")
    with pytest.raises(ValueError, match="no vector names"):
        wrdata.read(path, [])

