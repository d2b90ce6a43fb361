"""Ratio mirror matching"""

import math
from collections.abc import Mapping

from aurim.measure import _number

GROUP_WEIGHTS = {"output": 1.0, "reference": 1.0, "half": 0.5}


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _non_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of units of at least 1, got {value!r}")
    return value


# Single unit

def unit_current_sigma(gm_over_id, sigma_vth, sigma_beta=0.0):
    """Relative sigma of one unit's saturation current.

    gm_over_id in 1/V, sigma_vth in V, sigma_beta relative. In square law
    gm/I = 2 / (VGS - VTH), which gives equation 1 of "Matching properties
    of CMOS SOI transistors", section 4.
    """
    gm_over_id = _positive("gm_over_id", gm_over_id)
    sigma_vth = _non_negative("sigma_vth", sigma_vth)
    sigma_beta = _non_negative("sigma_beta", sigma_beta)
    return math.sqrt(sigma_beta**2 + (gm_over_id * sigma_vth) ** 2)


def cascode_current_sigma(gds_over_id, cascode_share, sigma_vth):
    """Relative sigma of a stack's current from its cascode's threshold.

    A threshold shift dVT of the cascode moves the middle node by -share dVT, with
    share = gm_c / (gm_c + gmb_c + gds_c + gds_b), and the bottom's current follows by
    gds_b/I times that.
    """
    gds_over_id = _non_negative("gds_over_id", gds_over_id)
    cascode_share = _non_negative("cascode_share", cascode_share)
    if cascode_share > 1:
        raise ValueError(f"cascode_share must not exceed 1, got {cascode_share}")
    sigma_vth = _non_negative("sigma_vth", sigma_vth)
    return gds_over_id * cascode_share * sigma_vth


def stack_current_sigma(bottom_sigma, cascode_sigma, bottom_share=1.0):
    """Relative sigma of a cascoded unit: its bottom's and its cascode's terms in power.

    The cascode degenerates the bottom. A current step dI lifts the middle node by
    dI / (gm_c + gmb_c + gds_c), which the bottom's gds gives back, so the bottom's term
    shrinks to bottom_share = (gm_c + gmb_c + gds_c) / (gm_c + gmb_c + gds_c + gds_b) of
    its value at a fixed drain.
    """
    bottom_sigma = _non_negative("bottom_sigma", bottom_sigma)
    cascode_sigma = _non_negative("cascode_sigma", cascode_sigma)
    bottom_share = _non_negative("bottom_share", bottom_share)
    if bottom_share > 1:
        raise ValueError(f"bottom_share must not exceed 1, got {bottom_share}")
    return math.hypot(bottom_share * bottom_sigma, cascode_sigma)


def vth_sigma(avt_mv_um, width_um, length_um):
    """Pelgrom threshold sigma in volts, AVT / sqrt(W L)."""
    avt_mv_um = _positive("avt_mv_um", avt_mv_um)
    width_um = _positive("width_um", width_um)
    length_um = _positive("length_um", length_um)
    return avt_mv_um / math.sqrt(width_um * length_um) / 1000.0


# Ratio of interleaved groups

def ratio_spread(unit_sigma, outputs=10, references=21, supplementary=0.5, supplementary_sigma=None,
                 output_sigma=None):
    """First-order relative sigma of R = outputs / (references + supplementary).

    Every unit current is independent with relative sigma unit_sigma, or
    output_sigma for the output group when it is given. The supplementary
    device carries supplementary times a unit's current with relative sigma
    supplementary_sigma, by default unit_sigma scaled by area,
    unit_sigma / sqrt(supplementary).
    """
    unit_sigma = _positive("unit_sigma", unit_sigma)
    output_sigma = unit_sigma if output_sigma is None else _positive("output_sigma", output_sigma)
    outputs = _count("outputs", outputs)
    references = _count("references", references)
    supplementary = _non_negative("supplementary", supplementary)
    if supplementary_sigma is None:
        supplementary_sigma = unit_sigma / math.sqrt(supplementary) if supplementary else 0.0
    supplementary_sigma = _non_negative("supplementary_sigma", supplementary_sigma)

    # Add the relative variances of numerator and denominator
    denominator = references + supplementary
    numerator_variance = output_sigma**2 / outputs
    denominator_variance = (
        references * unit_sigma**2 + (supplementary * supplementary_sigma) ** 2
    ) / denominator**2
    return math.sqrt(numerator_variance + denominator_variance)


# Threshold gradient

def gradient_shift_pct(slots, gradient_mv, gm_over_id):
    """Percent shift of the mirror ratio under a linear threshold gradient.

    slots maps 'output', 'reference' and optionally 'half' to lists of
    (x, y) positions in pitches; gradient_mv is (gx, gy) in mV per pitch.
    A unit at (x, y) shifts its threshold by gx*x + gy*y and its current by
    -gm/I times that, to first order; the ratio is then taken exactly from
    the shifted currents, with each half unit weighted 0.5.
    """
    if not isinstance(slots, Mapping):
        raise ValueError("slots must map group names to lists of (x, y)")
    unknown = sorted(set(slots) - set(GROUP_WEIGHTS))
    if unknown:
        raise ValueError(f"slots has unknown groups {unknown}; expected {sorted(GROUP_WEIGHTS)}")
    for group in ("output", "reference"):
        if not slots.get(group):
            raise ValueError(f"slots has no '{group}' units")
    try:
        gx, gy = (_number("gradient_mv", value) for value in gradient_mv)
    except (TypeError, ValueError) as error:
        raise ValueError(f"gradient_mv must be a pair (gx, gy) of finite numbers: {error}") from None
    gm_over_id = _positive("gm_over_id", gm_over_id)

    # Sum nominal and shifted currents per group
    nominal = {"output": 0.0, "reference": 0.0}
    shifted = {"output": 0.0, "reference": 0.0}
    for group, positions in slots.items():
        side = "output" if group == "output" else "reference"
        weight = GROUP_WEIGHTS[group]
        for index, position in enumerate(positions):
            try:
                x, y = (_number(f"slots['{group}'][{index}]", value) for value in position)
            except (TypeError, ValueError) as error:
                raise ValueError(f"slots['{group}'][{index}] must be a pair (x, y): {error}") from None
            change = -gm_over_id * (gx * x + gy * y) / 1000.0
            nominal[side] += weight
            shifted[side] += weight * (1.0 + change)

    ratio_nominal = nominal["output"] / nominal["reference"]
    ratio_shifted = shifted["output"] / shifted["reference"]
    return 100.0 * (ratio_shifted / ratio_nominal - 1.0)
