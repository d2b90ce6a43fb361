"""Measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from aurim import measure, wrdata

CASES = Path(__file__).parent / "cases"
CORNER_HZ = 1.0 / (2.0 * np.pi * 1e3 * 1e-9)


# Transfer slope

def test_slope_ignores_points_outside_window():
    x = np.arange(11.0)
    y = np.where((x >= 2) & (x <= 8), 2.0 * x + 1.0, 100.0)
    assert measure.best_fit_slope(x, y, 2.0, 8.0) == pytest.approx(2.0, rel=1e-12)


def test_slope_window_is_inclusive():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([50.0, 1.0, 4.0, 7.0, -50.0])
    assert measure.best_fit_slope(x, y, 1.0, 3.0) == pytest.approx(3.0, rel=1e-12)


def test_slope_keeps_rounded_edge_points():
    x = np.array([1.9999999999e-05, 5e-05, 8e-05, 1.1e-04, 2.0000000001e-04])
    y = 2150.0 * x
    assert measure.best_fit_slope(x, y, 20e-6, 200e-6) == pytest.approx(2150.0, rel=1e-9)


def test_slope_least_squares():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 3.0])
    assert measure.best_fit_slope(x, y, 0.0, 3.0) == pytest.approx(0.9, rel=1e-12)
    assert measure.best_fit_slope(x[::-1], y[::-1], 0.0, 3.0) == pytest.approx(0.9, rel=1e-12)


@pytest.mark.parametrize(
    "x, y, low, high, message",
    [
        ([0, 1, 2, 3], [0, 1, 2, 3], 3.0, 0.0, "low .* must be below high"),
        ([0, 1, 2, 3], [0, 1, 2, 3], 0.0, 1.5, "only 2 points"),
        ([0, 1, 1, 3], [0, 1, 2, 3], 0.0, 3.0, "x is not strictly monotonic"),
        ([0, 1, 2, 3], [0, 1, np.nan, 3], 0.0, 3.0, "y is not finite at index 2"),
        ([0, 1, 2, 3], [0, 1, 2], 0.0, 3.0, "y has 3 samples, expected 4"),
        ([0, 1], [0, 1], 0.0, 1.0, "x has 2 samples; at least 3"),
        ([0, 1, 2, 3], [0, 1j, 2, 3], 0.0, 3.0, "y is complex"),
        ([0, 1, 2, 3], [0, 1, "one", 3], 0.0, 3.0, "y must be an array of real numbers"),
        ([], [], 0.0, 1.0, "x has 0 samples"),
    ],
)
def test_slope_bad_input(x, y, low, high, message):
    with pytest.raises(ValueError, match=message):
        measure.best_fit_slope(x, y, low, high)


def test_slope_error():
    assert measure.slope_error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert measure.slope_error_pct(1.0, 2.0) == pytest.approx(-50.0)
    assert measure.slope_error_pct(0.99, 1.0) == pytest.approx(-1.0)
    with pytest.raises(ValueError, match="reference slope is zero"):
        measure.slope_error_pct(1.0, 0.0)
    with pytest.raises(ValueError, match="slope must be finite"):
        measure.slope_error_pct(float("nan"), 1.0)


# Settling

T = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_settling_interpolates_last_entry():
    v = [0.0, 1.5, 0.95, 1.05, 1.0, 1.0]
    assert measure.settling_time(T, v, 0.0, 1.0, 0.1) == pytest.approx(1.0 + 0.4 / 0.55)


def test_settling_takes_late_excursion():
    above = [0.0, 1.5, 0.95, 1.2, 1.0, 1.0]
    below = [0.0, 1.5, 0.95, 0.7, 1.0, 1.0]
    assert measure.settling_time(T, above, 0.0, 1.0, 0.1) == pytest.approx(3.5)
    assert measure.settling_time(T, below, 0.0, 1.0, 0.1) == pytest.approx(3.0 + 2.0 / 3.0)


def test_settling_negative_final():
    v = [0.0, -1.5, -0.95, -1.05, -1.0, -1.0]
    assert measure.settling_time(T, v, 0.0, -1.0, 0.1) == pytest.approx(1.0 + 0.4 / 0.55)


def test_settling_measured_from_start():
    v = [0.0, 1.5, 0.95, 1.05, 1.0, 1.0]
    assert measure.settling_time(T, v, 0.5, 1.0, 0.1) == pytest.approx(0.5 + 0.4 / 0.55)
    assert measure.settling_time(T, v, 2.5, 1.0, 0.1) == 0.0


def test_settling_outside_at_end():
    v = [0.0, 1.5, 0.95, 1.05, 1.0, 1.2]
    assert measure.settling_time(T, v, 1.0, 1.0, 0.1) == pytest.approx(4.0)


def test_settling_exponential():
    t = np.linspace(0.0, 10.0, 20001)
    v = 1.0 - np.exp(-t)
    assert measure.settling_time(t, v, 0.0, 1.0, 0.01) == pytest.approx(math.log(100.0), rel=1e-6)
    assert measure.settling_time(t, v, 0.0, 1.0, 0.001) == pytest.approx(math.log(1000.0), rel=1e-6)


def test_settling_simulated_step():
    data = wrdata.read(CASES / "rc_lowpass_tran.dat", ["time", "v(out)"])
    settle = measure.settling_time(data["time"], data["v(out)"], 1e-6, 1.0, 0.01)
    assert settle == pytest.approx(math.log(100.0) * 1e-6, rel=2e-3)


@pytest.mark.parametrize(
    "t, v, start, final, tolerance, message",
    [
        (T, [1.0] * 6, 0.0, 0.0, 0.1, "final value is zero"),
        (T, [1.0] * 6, 0.0, 1.0, 0.0, "tolerance must be positive"),
        (T, [1.0] * 6, 0.0, 1.0, -0.1, "tolerance must be positive"),
        (T, [1.0] * 6, -1.0, 1.0, 0.1, "start -1.0 is outside the record"),
        (T, [1.0] * 6, 5.0, 1.0, 0.1, "start 5.0 is outside the record"),
        ([0, 1, 3, 2, 4, 5], [1.0] * 6, 0.0, 1.0, 0.1, "t is not strictly increasing at index 3"),
        (T, [1.0, 1.0, np.inf, 1.0, 1.0, 1.0], 0.0, 1.0, 0.1, "v is not finite at index 2"),
        (T, [1.0] * 5, 0.0, 1.0, 0.1, "v has 5 samples, expected 6"),
        ([0.0], [1.0], 0.0, 1.0, 0.1, "t has 1 samples"),
    ],
)
def test_settling_bad_input(t, v, start, final, tolerance, message):
    with pytest.raises(ValueError, match=message):
        measure.settling_time(t, v, start, final, tolerance)


def test_last_exit_time_absolute_band():
    v = [0.0, 1.5, 0.95, 1.05, 1.0, 1.0]
    assert measure.last_exit_time(T, v, 0.0, 0.9, 1.1) == pytest.approx(1.0 + 0.4 / 0.55)
    assert measure.last_exit_time(T, v, 2.5, 0.9, 1.1) == 2.5
    with pytest.raises(ValueError, match="band low"):
        measure.last_exit_time(T, v, 0.0, 1.1, 0.9)


# Loop stability

def two_pole_loop(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_two_pole_margin():
    # Put the crossing on the second pole: |T| = 1 there and PM = 45 + atan(1/1000) degrees.
    freq = np.logspace(0.03, 9.03, 777)
    gain = math.sqrt(2.0) * math.sqrt(1.0 + 1e6)
    loop = two_pole_loop(freq, gain, 1e3, 1e6)
    f_unity, margin = measure.unity_gain_crossing(freq, loop)
    assert f_unity == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(45.0 + math.degrees(math.atan(1e-3)), abs=0.05)


def test_inverted_loop_same_margin():
    freq = np.logspace(0.03, 9.03, 777)
    gain = math.sqrt(2.0) * math.sqrt(1.0 + 1e6)
    loop = two_pole_loop(freq, gain, 1e3, 1e6)
    assert measure.unity_gain_crossing(freq, -loop) == pytest.approx(measure.unity_gain_crossing(freq, loop))


def test_three_pole_negative_margin():
    # Three poles at 1 kHz cross at tan(70 deg) kHz with -210 degrees of phase.
    freq = np.logspace(1, 6, 1001)
    angle = math.radians(70.0)
    loop = math.cos(angle) ** -3 / (1 + 1j * freq / 1e3) ** 3
    f_unity, margin = measure.unity_gain_crossing(freq, loop)
    assert f_unity == pytest.approx(1e3 * math.tan(angle), rel=1e-3)
    assert margin == pytest.approx(-30.0, abs=0.05)


def test_first_crossing_taken():
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    loop = np.array([10.0, 0.1, 10.0, 0.1, 0.01]) * np.exp(-0.5j)
    f_unity, margin = measure.unity_gain_crossing(freq, loop)
    assert f_unity == pytest.approx(math.sqrt(10.0))
    assert margin == pytest.approx(180.0 - math.degrees(0.5))


def test_simulated_single_pole():
    data = wrdata.read(CASES / "rc_lowpass_ac.dat", ["frequency", "v(out)"])
    f_unity, margin = measure.unity_gain_crossing(data["frequency"], 10.0 * data["v(out)"])
    assert f_unity == pytest.approx(CORNER_HZ * math.sqrt(99.0), rel=2e-3)
    assert margin == pytest.approx(180.0 - math.degrees(math.atan(math.sqrt(99.0))), abs=0.1)


@pytest.mark.parametrize(
    "freq, loop, message",
    [
        ([1, 10, 100], [0.5, 0.2, 0.1], "starts at 0.5, not above 1"),
        ([1, 10, 100], [1.0, 0.2, 0.1], "starts at 1, not above 1"),
        ([1, 10, 100], [5.0, 3.0, 2.0], "never falls to 1"),
        ([1, 100, 10], [5.0, 3.0, 0.1], "freq is not strictly increasing"),
        ([0, 10, 100], [5.0, 3.0, 0.1], "freq must be positive"),
        ([1, 10, 100], [5.0, np.nan, 0.1], "loop is not finite at index 1"),
        ([1, 10, 100], [5.0, 0.0, 0.1], "loop is zero at index 1"),
        ([1, 10, 100], [5.0, 0.1], "loop has 2 samples, expected 3"),
    ],
)
def test_crossing_bad_input(freq, loop, message):
    with pytest.raises(ValueError, match=message):
        measure.unity_gain_crossing(freq, loop)


# Noise

def test_white_noise_band():
    freq = np.linspace(0.0, 20000.0, 7)
    density = np.full(freq.size, 10e-9)
    assert measure.integrated_noise(freq, density, 150.0, 10150.0) == pytest.approx(1e-6, rel=1e-12)


def test_sloped_noise_band():
    # Make the power density linear in frequency so the trapezoid is exact.
    freq = np.linspace(0.0, 1000.0, 11)
    density = np.sqrt(2e-18 * freq)
    expected = math.sqrt(1e-18 * (830.0**2 - 170.0**2))
    assert measure.integrated_noise(freq, density, 170.0, 830.0) == pytest.approx(expected, rel=1e-12)


def test_simulated_resistor_noise():
    data = wrdata.read(CASES / "rc_lowpass_noise.dat", ["frequency", "onoise_spectrum"])
    thermal = 4.0 * 1.380649e-23 * 300.15 * 1e3
    span = math.atan(1e9 / CORNER_HZ) - math.atan(1.0 / CORNER_HZ)
    expected = math.sqrt(thermal * CORNER_HZ * span)
    rms = measure.integrated_noise(data["frequency"], data["onoise_spectrum"], 1.0, 1e9)
    assert rms == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize(
    "f_low, f_high, message",
    [
        (500.0, 100.0, "f_low .* must be below f_high"),
        (-1.0, 100.0, "outside the data"),
        (100.0, 1001.0, "outside the data"),
        (float("nan"), 100.0, "f_low must be finite"),
    ],
)
def test_noise_bad_band(f_low, f_high, message):
    freq = np.linspace(0.0, 1000.0, 11)
    with pytest.raises(ValueError, match=message):
        measure.integrated_noise(freq, np.ones(freq.size), f_low, f_high)


def test_noise_bad_density():
    freq = np.linspace(0.0, 1000.0, 11)
    with pytest.raises(ValueError, match="density is negative at index 3"):
        measure.integrated_noise(freq, np.where(np.arange(11) == 3, -1.0, 1.0), 0.0, 1000.0)
    with pytest.raises(ValueError, match="freq is not strictly increasing"):
        measure.integrated_noise(freq[::-1], np.ones(11), 0.0, 1000.0)
    with pytest.raises(ValueError, match="density has 10 samples"):
        measure.integrated_noise(freq, np.ones(10), 0.0, 1000.0)


# Rejection

def test_rejection():
    assert measure.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert measure.rejection_db(0.01, 1.0) == pytest.approx(-40.0)
    assert measure.rejection_db(1j, -0.001) == pytest.approx(60.0)
    assert np.allclose(measure.rejection_db([1.0, 1.0], [0.1, 3 + 4j]), [20.0, -20.0 * math.log10(5.0)])


@pytest.mark.parametrize(
    "ripple, response, message",
    [
        (1.0, 0.0, "response_out has a zero amplitude"),
        (0.0, 1.0, "ripple_in has a zero amplitude"),
        (1.0, float("nan"), "response_out is not finite"),
        ([], [], "ripple_in is empty"),
        ([1.0, 2.0], [1.0, 2.0, 3.0], "does not match"),
        ("high", 1.0, "must be numbers"),
    ],
)
def test_rejection_bad_input(ripple, response, message):
    with pytest.raises(ValueError, match=message):
        measure.rejection_db(ripple, response)


def notch_db(freq, depth_db, center_hz):
    """A rejection curve of 40 dB with a notch of depth_db at center_hz, one decade wide."""
    return 40.0 - depth_db * np.exp(-np.log10(freq / center_hz) ** 2 / 0.05)


def test_band_minimum_finds_notch():
    freq = np.logspace(5, np.log10(2e8), 400)
    value, where = measure.band_minimum(freq, notch_db(freq, 19.0, 20e6), 1e6, 100e6)
    assert value == pytest.approx(21.0, abs=0.01)
    assert where == pytest.approx(20e6, rel=0.02)


def test_band_minimum_takes_the_deeper_of_two():
    freq = np.logspace(5, np.log10(2e8), 400)
    deeper_high = notch_db(freq, 5.0, 3e6) + notch_db(freq, 15.0, 50e6) - 40.0
    assert measure.band_minimum(freq, deeper_high, 1e6, 100e6)[1] == pytest.approx(50e6, rel=0.02)
    deeper_low = notch_db(freq, 15.0, 3e6) + notch_db(freq, 5.0, 50e6) - 40.0
    assert measure.band_minimum(freq, deeper_low, 1e6, 100e6)[1] == pytest.approx(3e6, rel=0.02)


def test_band_minimum_at_an_edge():
    freq = np.array([1e5, 1e6, 3e6, 2e7, 2e8])
    falling = np.array([60.0, 50.0, 45.0, 30.0, 10.0])
    value, where = measure.band_minimum(freq, falling, 1e6, 100e6)
    assert where == pytest.approx(100e6)
    assert value == pytest.approx(30.0 - 20.0 * np.log10(5.0), rel=1e-9)


@pytest.mark.parametrize("freq, values, low, high, message", [
    ([1e5, 1e6, 1e7], [1.0, 2.0], 1e6, 1e7, "samples"),
    ([1e5, 1e6, 1e6], [1.0, 2.0, 3.0], 1e6, 1e6, "increasing"),
    ([1e5, 1e6, 1e7], [1.0, 2.0, 3.0], 1e6, 1e8, "outside"),
    ([1e5, 1e6, 1e7], [1.0, np.nan, 3.0], 1e6, 1e7, "finite"),
    ([1e5, 1e6, 1e7], [1.0, 2.0, 3.0], 1e7, 1e6, "below"),
])
def test_band_minimum_bad_input(freq, values, low, high, message):
    with pytest.raises(ValueError, match=message):
        measure.band_minimum(freq, values, low, high)


# Statistics

@pytest.mark.parametrize(
    "values, expected",
    [
        ([1.0, -3.0, 2.0], -3.0),
        ([-3.0, 1.0, 2.0], -3.0),
        ([2.0, 1.0, -3.0], -3.0),
        ([3.0, -2.0], 3.0),
        ([-2.0, 3.0], 3.0),
    ],
)
def test_worst_by_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_worst_custom_key():
    assert measure.worst([1.0, -3.0, 2.0], key=lambda value: value) == 2.0
    assert measure.worst([2.0, -3.0, 1.0], key=lambda value: -value) == -3.0


def test_worst_bad_input():
    with pytest.raises(ValueError, match="values is empty"):
        measure.worst([])
    with pytest.raises(ValueError, match=r"key of values\[1\] must be finite"):
        measure.worst([1.0, float("nan"), 2.0])
    with pytest.raises(ValueError, match=r"values\[0\] = 'x' has no key"):
        measure.worst(["x"])


def test_relative_sigma():
    assert measure.relative_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert measure.relative_sigma([3.0, 1.0, 2.0]) == pytest.approx(0.5)
    assert measure.relative_sigma([-1.0, -2.0, -3.0]) == pytest.approx(0.5)
    assert measure.relative_sigma([10.0, 10.0]) == 0.0


@pytest.mark.parametrize(
    "samples, message",
    [
        ([1.0], "samples has 1 samples; at least 2"),
        ([], "samples has 0 samples"),
        ([-1.0, 1.0], "zero mean"),
        ([1.0, np.nan], "samples is not finite at index 1"),
    ],
)
def test_relative_sigma_bad_input(samples, message):
    with pytest.raises(ValueError, match=message):
        measure.relative_sigma(samples)


# SPICE numbers

def test_spice_number_reads_scales_and_units():
    assert measure.spice_number("100u") == pytest.approx(1e-4, rel=1e-12)
    assert measure.spice_number("1.5meg") == pytest.approx(1.5e6, rel=1e-12)
    assert measure.spice_number("1.5m") == pytest.approx(1.5e-3, rel=1e-12)
    assert measure.spice_number("5uA") == pytest.approx(5e-6, rel=1e-12)
    assert measure.spice_number("-2e-3") == pytest.approx(-2e-3, rel=1e-12)
    assert measure.spice_number("12") == 12.0


def test_spice_number_refuses_garbage():
    for text in ("lots", "", "1..2", "u5"):
        with pytest.raises(ValueError, match="cannot read"):
            measure.spice_number(text)
