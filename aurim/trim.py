"""Offset trim figures"""

import sys

import numpy as np

from aurim import post, wrdata

CODES = np.arange(-64, 64)

# below this VCASN the bias never started and the sweep shows an empty circuit
VCASN_FLOOR_V = 0.3

# figures that fail every trim row, for a sweep on a dead bias
DEAD_BIAS_FIGURES = {"trim_step_min": 0.0, "trim_step_max": 1000.0, "trim_range": 0.0}


def offsets_by_code(code, offset):
    """Offsets ordered from code -64 to 63; every code must appear exactly once."""
    code = np.asarray(code, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if code.shape != offset.shape or code.ndim != 1:
        raise ValueError(f"code and offset must be matching vectors, got shapes {code.shape} and {offset.shape}")
    if not np.all(np.isfinite(offset)):
        raise ValueError("an offset is not finite")
    rounded = np.rint(code)
    if np.any(np.abs(code - rounded) > 1e-6):
        raise ValueError("a code is not an integer")
    order = np.argsort(rounded, kind="stable")
    if not np.array_equal(rounded[order], CODES):
        missing = sorted(set(CODES) - set(rounded.astype(int)))
        raise ValueError(f"the codes are not -64 .. 63 once each (missing {missing[:5]})")
    return offset[order]


def figures(offsets):
    """Step and range figures from the offsets of codes -64 .. 63, in mV."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != CODES.shape:
        raise ValueError(f"expected {CODES.size} offsets, got {offsets.size}")
    steps = np.diff(offsets)
    zero = offsets[64]
    low, high = zero - offsets[0], offsets[-1] - zero
    return {
        "trim_step_min": float(steps.min()),
        "trim_step_max": float(steps.max()),
        "trim_step_min_code": int(CODES[1:][np.argmin(steps)]),
        "trim_step_zero": float(offsets[64] - offsets[63]),
        "trim_lsb_negative": float(low / 64),
        "trim_lsb_positive": float(high / 63),
        "trim_range": float(min(low, high)),
        "trim_offset_zero": float(zero),
    }


def report(folder):
    data = wrdata.read(folder / "trim.dat", ["code", "offset_mv", "vcasn"])
    offsets = offsets_by_code(data["code"], data["offset_mv"])

    # refuse a dead bias
    vcasn = float(data["vcasn"].min())
    post.say("vcasn_min_v", vcasn)
    if vcasn < VCASN_FLOOR_V:
        print(f"VCASN falls to {vcasn:.3g} V, so the bias never started and the trim figures are reported as failing")
        for name, value in DEAD_BIAS_FIGURES.items():
            post.say(name, value)
        return

    found = figures(offsets)
    print(f"smallest step {found['trim_step_min']:.4g} mV into code {found['trim_step_min_code']}")
    for name, value in found.items():
        if name != "trim_step_min_code":
            post.say(name, value)


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m aurim.trim")
    report(post.run_folder())


if __name__ == "__main__":
    main(sys.argv[1:])
