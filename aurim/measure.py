"""Waveform and sweep measurements"""

import math
import re

import numpy as np

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# Input checks

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def spice_number(text):
    """A number written as SPICE writes it, with an optional scale and unit (100u, 1.5meg, 5uA)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match[1]) * SPICE_SCALES.get(match[2], 1.0)


def _samples(name, values, length=None, dtype=float, minimum=2):
    try:
        array = np.asarray(values)
        if dtype is float and np.iscomplexobj(array):
            raise ValueError(f"{name} is complex; pass its real part or magnitude explicitly")
        array = array.astype(dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be an array of real numbers: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} samples, expected {length}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples; at least {minimum} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} is not finite at index {bad[0]}")
    return array


def _band(freq, f_low, f_high):
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if not f_low < f_high:
        raise ValueError(f"f_low ({f_low}) must be below f_high ({f_high})")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"band {f_low} .. {f_high} Hz is outside the data {freq[0]} .. {freq[-1]} Hz")
    return f_low, f_high


def _increasing(name, values, minimum=2):
    array = _samples(name, values, minimum=minimum)
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        raise ValueError(f"{name} is not strictly increasing at index {bad[0] + 1}")
    return array


# Transfer slope

def best_fit_slope(x, y, low, high):
    """Least-squares slope of y against x over low <= x <= high."""
    x = _samples("x", x, minimum=3)
    y = _samples("y", y, length=x.size)
    low = _number("low", low)
    high = _number("high", high)
    if not low < high:
        raise ValueError(f"low ({low}) must be below high ({high})")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("x is not strictly monotonic")

    # Widen the window by a part in 1e9 so that sweep points printed with rounding at its edges stay in.
    margin = 1e-9 * (high - low)
    inside = (x >= low - margin) & (x <= high + margin)
    count = int(inside.sum())
    if count < 3:
        raise ValueError(f"only {count} points of x lie in [{low}, {high}]; at least 3 are needed")

    # Fit about the mean
    xs = x[inside] - x[inside].mean()
    ys = y[inside] - y[inside].mean()
    return float(np.dot(xs, ys) / np.dot(xs, xs))


def slope_error_pct(slope, reference):
    """Percent error of slope against reference."""
    slope = _number("slope", slope)
    reference = _number("reference", reference)
    if reference == 0:
        raise ValueError("reference slope is zero")
    return 100.0 * (slope / reference - 1.0)


# Settling

def last_exit_time(t, v, start, low, high):
    """Time after which v stays within low..high, looking from start on.

    Returns start if v never leaves the band after start, and t[-1] if v
    is outside the band at the end of the record. The entry into the band
    is interpolated linearly between samples.
    """
    t = _increasing("t", t)
    v = _samples("v", v, length=t.size)
    start = _number("start", start)
    low = _number("low", low)
    high = _number("high", high)
    if not low < high:
        raise ValueError(f"band low ({low}) must be below band high ({high})")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} is outside the record {t[0]} .. {t[-1]}")

    # Take the record from start on
    first = np.searchsorted(t, start, side="right")
    times = np.concatenate(([start], t[first:]))
    values = np.concatenate(([np.interp(start, t, v)], v[first:]))

    outside = (values < low) | (values > high)
    if not outside.any():
        return start
    last = np.flatnonzero(outside)[-1]
    if last == values.size - 1:
        return float(t[-1])

    # Interpolate onto the edge it crosses
    edge = high if values[last] > high else low
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def settling_time(t, v, start, final, tolerance):
    """Time from start after which |v - final| <= tolerance * |final| holds.

    Returns 0 if v never leaves the band after start, and t[-1] - start if
    v is still outside it at the end of the record.
    """
    final = _number("final", final)
    tolerance = _number("tolerance", tolerance)
    if final == 0:
        raise ValueError("final value is zero; a relative band needs a nonzero final value")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")

    band = tolerance * abs(final)
    start = _number("start", start)
    return last_exit_time(t, v, start, final - band, final + band) - start


# Loop stability

def unity_gain_crossing(freq, loop):
    """Return (f_unity, phase_margin_deg) of a complex loop gain.

    loop is the return ratio T of a negative-feedback loop, closed-loop
    gain A / (1 + T), so its phase starts at 0 degrees. A loop measured
    with the inversion included (-T, starting near 180 degrees) is taken
    as T: the unwrapped phase is shifted by the multiple of 180 degrees
    nearest its value at the first frequency. The sweep must therefore
    start below the first pole, where the phase is within 90 degrees of
    its DC value. The crossing is the first fall of |loop| through 1,
    interpolated in log frequency and log magnitude; phase margin is
    180 + phase there.
    """
    freq = _increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError(f"freq must be positive, starts at {freq[0]}")
    loop = _samples("loop", loop, length=freq.size, dtype=complex)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError(f"loop is zero at index {np.flatnonzero(magnitude == 0)[0]}")
    if magnitude[0] <= 1:
        raise ValueError(f"|loop| starts at {magnitude[0]:.4g}, not above 1")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise ValueError(f"|loop| never falls to 1; it is {magnitude[-1]:.4g} at {freq[-1]:.4g} Hz")
    i = below[0]

    # Unwrap from low frequency and normalise the DC phase
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 180.0 * np.round(phase[0] / 180.0)

    # Interpolate in log frequency
    gain = np.log10(magnitude[i - 1 : i + 1])
    fraction = gain[0] / (gain[0] - gain[1])
    log_freq = np.log10(freq[i - 1 : i + 1])
    f_unity = 10.0 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_unity = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return float(f_unity), float(180.0 + phase_unity)


# Noise

def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (per root hertz) over f_low..f_high."""
    freq = _increasing("freq", freq)
    density = _samples("density", density, length=freq.size)
    if np.any(density < 0):
        raise ValueError(f"density is negative at index {np.flatnonzero(density < 0)[0]}")
    f_low, f_high = _band(freq, f_low, f_high)

    # Integrate power with the band edges interpolated
    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    edges = np.interp([f_low, f_high], freq, power)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    area = np.sum(np.diff(band_freq) * (band_power[1:] + band_power[:-1]) / 2.0)
    return float(math.sqrt(area))


# Rejection

def rejection_db(ripple_in, response_out):
    """20 log10(|in| / |out|); positive means rejection."""
    try:
        ripple = np.abs(np.asarray(ripple_in, dtype=complex))
        response = np.abs(np.asarray(response_out, dtype=complex))
    except (TypeError, ValueError):
        raise ValueError("ripple_in and response_out must be numbers or arrays of numbers") from None
    for name, array in (("ripple_in", ripple), ("response_out", response)):
        if array.size == 0:
            raise ValueError(f"{name} is empty")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} is not finite")
        if np.any(array == 0):
            raise ValueError(f"{name} has a zero amplitude")

    try:
        result = 20.0 * np.log10(ripple / response)
    except ValueError:
        raise ValueError(f"ripple_in shape {ripple.shape} does not match response_out shape {response.shape}") from None
    return float(result) if result.ndim == 0 else result


def band_minimum(freq, values, f_low, f_high):
    """Return (value, frequency) of the smallest value within f_low..f_high, band edges included.

    The edges are interpolated in log frequency, so that a minimum at an edge
    between two sweep points is found as well.
    """
    freq = _increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError(f"freq must be positive, starts at {freq[0]}")
    values = _samples("values", values, length=freq.size)
    f_low, f_high = _band(freq, f_low, f_high)

    # Search the points inside and the interpolated edges
    inside = (freq > f_low) & (freq < f_high)
    edges = np.interp(np.log10([f_low, f_high]), np.log10(freq), values)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    index = int(np.argmin(band_values))
    return float(band_values[index]), float(band_freq[index])


# Statistics

def worst(values, key=abs):
    """The value with the largest key, returned with its sign."""
    values = list(values)
    if not values:
        raise ValueError("values is empty")

    chosen = None
    for index, value in enumerate(values):
        try:
            score = key(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"values[{index}] = {value!r} has no key: {error}") from None
        score = _number(f"key of values[{index}]", score)
        if chosen is None or score > chosen[0]:
            chosen = (score, value)
    return chosen[1]


def relative_sigma(samples):
    """Sample standard deviation (ddof=1) over the magnitude of the mean."""
    samples = _samples("samples", samples)
    mean = samples.mean()
    if mean == 0:
        raise ValueError("samples have a zero mean")
    return float(samples.std(ddof=1) / abs(mean))
