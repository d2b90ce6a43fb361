"""Ratio mirror matching tests"""

import math

import numpy as np
import pytest

from aurim import matching


def drawn_ratio_sigma(unit_sigma, outputs, references, supplementary, supplementary_sigma, draws=200000):
    generator = np.random.default_rng(20240611)
    output_sum = generator.normal(1.0, unit_sigma, (draws, outputs)).sum(axis=1)
    reference_sum = generator.normal(1.0, unit_sigma, (draws, references)).sum(axis=1)
    extra = supplementary * generator.normal(1.0, supplementary_sigma, draws)
    ratio = output_sum / (reference_sum + extra)
    return ratio.std(ddof=1) / ratio.mean()


# Single unit

def test_unit_current_sigma():
    assert matching.unit_current_sigma(10.0, 0.002, 0.01) == pytest.approx(math.sqrt(5e-4), rel=1e-12)
    assert matching.unit_current_sigma(10.0, 0.002) == pytest.approx(0.02, rel=1e-12)
    assert matching.unit_current_sigma(20.0, 0.0, 0.01) == pytest.approx(0.01, rel=1e-12)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((0.0, 0.002), "gm_over_id must be positive"),
        ((10.0, -0.002), "sigma_vth must not be negative"),
        ((10.0, 0.002, float("nan")), "sigma_beta must be finite"),
        (("ten", 0.002), "gm_over_id must be a number"),
    ],
)
def test_unit_current_sigma_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        matching.unit_current_sigma(*arguments)


def test_vth_sigma():
    assert matching.vth_sigma(5.0, 4.0, 1.0) == pytest.approx(0.0025, rel=1e-12)
    assert matching.vth_sigma(5.0, 2.0, 8.0) == pytest.approx(0.00125, rel=1e-12)
    with pytest.raises(ValueError, match="length_um must be positive"):
        matching.vth_sigma(5.0, 4.0, 0.0)
    with pytest.raises(ValueError, match="avt_mv_um must be finite"):
        matching.vth_sigma(float("inf"), 4.0, 1.0)


# Ratio spread

def test_aurim_ratio_spread():
    assert matching.ratio_spread(0.01) == pytest.approx(0.01 * math.sqrt(0.1 + 1.0 / 21.5), rel=1e-12)
    assert matching.ratio_spread(0.01) / 0.01 == pytest.approx(0.383, abs=5e-4)


def test_aurim_half_unit_at_root_two():
    expected = math.sqrt(0.1 + 21.0 / 21.5**2 + (math.sqrt(2.0) * 0.5) ** 2 / 21.5**2)
    spread = matching.ratio_spread(1.0, supplementary_sigma=math.sqrt(2.0))
    assert spread == pytest.approx(expected, rel=1e-12)
    assert spread == pytest.approx(matching.ratio_spread(1.0), rel=1e-12)


def test_no_supplementary_device():
    # Two plain groups give the simplified form sqrt((1/x)(1 + x/y)) sigma/I.
    assert matching.ratio_spread(0.02, 4, 8, 0.0) == pytest.approx(0.02 * math.sqrt(0.25 * 1.5), rel=1e-12)


def test_aurim_ratio_spread_against_draw():
    unit_sigma = 0.01
    drawn = drawn_ratio_sigma(unit_sigma, 10, 21, 0.5, unit_sigma * math.sqrt(2.0))
    assert matching.ratio_spread(unit_sigma) == pytest.approx(drawn, rel=0.02)


def test_heavy_supplementary_against_draw():
    # Give the supplementary device a large sigma so an epsilon-to-the-first-power term would show.
    spread = matching.ratio_spread(0.01, outputs=4, references=2, supplementary=0.5, supplementary_sigma=0.04)
    assert spread == pytest.approx(0.011, rel=1e-12)
    drawn = drawn_ratio_sigma(0.01, 4, 2, 0.5, 0.04)
    assert spread == pytest.approx(drawn, rel=0.02)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"unit_sigma": 0.0}, "unit_sigma must be positive"),
        ({"unit_sigma": 0.01, "outputs": 0}, "outputs must be a whole number"),
        ({"unit_sigma": 0.01, "references": 2.5}, "references must be a whole number"),
        ({"unit_sigma": 0.01, "supplementary": -0.5}, "supplementary must not be negative"),
        ({"unit_sigma": 0.01, "supplementary_sigma": -0.1}, "supplementary_sigma must not be negative"),
        ({"unit_sigma": float("nan")}, "unit_sigma must be finite"),
    ],
)
def test_ratio_spread_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        matching.ratio_spread(**arguments)


# Threshold gradient

def test_common_centroid_has_no_shift():
    slots = {
        "output": [(-1, 0), (1, 0), (0, -1), (0, 1)],
        "reference": [(-2, 0), (2, 0), (0, -2), (0, 2), (-1, -1), (1, 1), (-1, 1), (1, -1)],
        "half": [(0, 0)],
    }
    assert abs(matching.gradient_shift_pct(slots, (0.7, -1.3), 10.0)) < 1e-12


def test_gradient_shift_by_hand():
    # Currents fall 1 % per pitch: outputs 1 + 0.98, references 0.99 + 0.5 * 0.97 against 2 / 1.5.
    slots = {"output": [(0, 0), (2, 0)], "reference": [(1, 0)], "half": [(3, 0)]}
    assert matching.gradient_shift_pct(slots, (1.0, 0.0), 10.0) == pytest.approx(100.0 * (1.485 / 1.475 - 1.0), rel=1e-12)
    assert matching.gradient_shift_pct(slots, (-1.0, 0.0), 10.0) == pytest.approx(100.0 * (1.515 / 1.525 - 1.0), rel=1e-12)


def test_gradient_shift_along_y():
    # Thresholds rise 15 mV and 17 mV, so currents fall to 0.925 and 0.915.
    slots = {"output": [(5, 0)], "reference": [(5, 1)]}
    assert matching.gradient_shift_pct(slots, (3.0, 2.0), 5.0) == pytest.approx(100.0 * (0.925 / 0.915 - 1.0), rel=1e-12)


@pytest.mark.parametrize(
    "slots, gradient, message",
    [
        ({"output": [(0, 0)], "reference": [(1, 0)], "spare": [(2, 0)]}, (1, 0), "unknown groups \\['spare'\\]"),
        ({"reference": [(1, 0)]}, (1, 0), "no 'output' units"),
        ({"output": [(0, 0)], "reference": []}, (1, 0), "no 'reference' units"),
        ({"output": [(0, 0, 1)], "reference": [(1, 0)]}, (1, 0), "slots\\['output'\\]\\[0\\] must be a pair"),
        ({"output": [(0, 0)], "reference": [(1, 0)]}, (1, float("nan")), "gradient_mv must be a pair"),
        ({"output": [(0, 0)], "reference": [(1, 0)]}, (1,), "gradient_mv must be a pair"),
        ([(0, 0)], (1, 0), "slots must map group names"),
    ],
)
def test_gradient_shift_bad_input(slots, gradient, message):
    with pytest.raises(ValueError, match=message):
        matching.gradient_shift_pct(slots, gradient, 10.0)


# Cascoded stacks

def test_cascode_current_sigma_by_hand():
    # gds/I of 0.8 /V, a share of 0.75 and 2 mV of cascode threshold sigma give 1.2e-3.
    assert matching.cascode_current_sigma(0.8, 0.75, 0.002) == pytest.approx(1.2e-3, rel=1e-12)
    assert matching.cascode_current_sigma(0.0, 0.75, 0.002) == 0.0


def test_stack_current_sigma_adds_in_power():
    assert matching.stack_current_sigma(0.009, 0.0012) == pytest.approx(math.sqrt(0.009**2 + 0.0012**2), rel=1e-12)
    assert matching.stack_current_sigma(0.003, 0.004) == pytest.approx(0.005, rel=1e-12)

    # A bottom share of 0.5 halves the bottom's term only.
    assert matching.stack_current_sigma(0.006, 0.004, 0.5) == pytest.approx(0.005, rel=1e-12)
    with pytest.raises(ValueError, match="bottom_share must not exceed 1"):
        matching.stack_current_sigma(0.006, 0.004, 1.2)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((-0.8, 0.75, 0.002), "gds_over_id must not be negative"),
        ((0.8, 1.5, 0.002), "cascode_share must not exceed 1"),
        ((0.8, 0.75, float("nan")), "sigma_vth must be finite"),
    ],
)
def test_cascode_current_sigma_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        matching.cascode_current_sigma(*arguments)


def test_output_group_sigma():
    # Outputs at twice the unit sigma: 4 x 1e-4 / 10 in the numerator, the denominator as before.
    expected = math.sqrt(4e-4 / 10 + (21 * 1e-4 + (0.5 * 0.015) ** 2) / 21.5**2)
    assert matching.ratio_spread(0.01, supplementary_sigma=0.015, output_sigma=0.02) == pytest.approx(expected, rel=1e-12)
    drawn_outputs = np.random.default_rng(7).normal(1.0, 0.02, (200000, 10)).sum(axis=1)
    drawn_references = np.random.default_rng(8).normal(1.0, 0.01, (200000, 21)).sum(axis=1)
    drawn_half = 0.5 * np.random.default_rng(9).normal(1.0, 0.015, 200000)
    ratio = drawn_outputs / (drawn_references + drawn_half)
    assert expected == pytest.approx(ratio.std(ddof=1) / ratio.mean(), rel=0.02)


def test_equal_units_with_half_at_its_own_current():
    # A half unit carrying 0.48 of a unit enters as 0.48 of a unit with its own sigma.
    expected = math.sqrt(1e-4 / 10 + (21 * 1e-4 + (0.48 * 0.014) ** 2) / 21.48**2)
    assert matching.ratio_spread(0.01, supplementary=0.48, supplementary_sigma=0.014) == pytest.approx(expected, rel=1e-12)
