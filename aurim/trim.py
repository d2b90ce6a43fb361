"""Offset trim figures"""

import os
import pathlib
import sys

import numpy as np

from aurim import decks, model, post, wrdata

CODES = np.arange(-64, 64)
DECK = decks.ROOT / "benches" / "trim.sp"

# cells whose devices the first stage's operating point is read from
SCHEMATIC = ("aurim_buffer",)

# below this VCASN the bias never started and the sweep shows an empty circuit
VCASN_FLOOR_V = 0.3

# first stage at code 0, in A and S, as its own run prints it
POINT = ["side_gm", "side_id", "tail_id", "sink_id"]
POINT_LOG = "trim_first_stage.log"

# a difference that fails the model's row
FAILING_DIFF_PCT = 1000.0

# figures that fail every trim row, for a sweep on a dead bias
DEAD_BIAS_FIGURES = {"trim_step_min": 0.0, "trim_step_max": 1000.0, "trim_range": 0.0,
                     "trim_model_diff_pct": FAILING_DIFF_PCT}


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


# mean step = (offset(63) - offset(-64)) / 127
def mean_step(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != CODES.shape:
        raise ValueError(f"expected {CODES.size} offsets, got {offsets.size}")
    return float((offsets[-1] - offsets[0]) / (CODES[-1] - CODES[0]))


def model_step(path):
    """The model's step in mV from the first stage at code 0.

    No unit conducts at code 0, so the unit current is XMtrim_sink's over the diode's 36 units,
    as buffer_dc gives it to the model bench. A conducting unit sits at a larger VSD than the diode
    and carries 0.6 to 0.8 % more, so the model reads about 1 % below the bench.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, so the first stage's run printed nothing")
    try:
        point = model.parse_figures(path.read_text(errors="replace"), POINT, str(path))
    except model.ModelError as error:
        raise ValueError(str(error)) from None
    unit = model.trim_unit_current(point["sink_id"])
    return 1e3 * model.trim_step(point["side_id"], point["side_gm"], unit, point["tail_id"])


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

    # hold the model's step against the mean step
    step = mean_step(offsets)
    modelled = model_step(folder / POINT_LOG)
    post.say("trim_step_mean", step)
    post.say("trim_model_step_mv", modelled)
    if step <= 0:
        print(f"the mean step is {step:.3g} mV, so the model cannot be held against it and its difference is "
              "reported as failing")
        post.say("trim_model_diff_pct", FAILING_DIFF_PCT)
        return
    print(f"model step {modelled:.4g} mV against the mean step {step:.4g} mV")
    post.say("trim_model_diff_pct", 100.0 * (modelled / step - 1.0))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this through the sign-off tool's trim bench")
    return value


def simulate(folder, header, netlist):
    """Sweep the codes on the run's cells, then read the first stage at code 0 from the schematic buffer."""
    folder = pathlib.Path(folder)
    print("trim: sweeping the codes from -64 to 63 on the run's cells", flush=True)
    sweep = folder / "trim.sp"
    sweep.write_text(decks.block_deck(DECK, header, netlist, None))
    decks.run(sweep, folder / "trim.log")

    # A drawn buffer's devices are renumbered, and extraction adds capacitance only, which moves no DC point.
    print(f"trim: reading the first stage at code 0 from the devices of the schematic {', '.join(SCHEMATIC)}",
          flush=True)
    cells = decks.with_schematic(netlist, SCHEMATIC, folder / "cells_first_stage.spice")
    point = folder / "trim_first_stage.sp"
    point.write_text(decks.block_deck(DECK, header, cells, None, {"device_figures": 1}))
    decks.run(point, folder / POINT_LOG)


def bench():
    folder = post.run_folder()
    try:
        simulate(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    except (decks.DeckError, OSError) as error:
        raise SystemExit(f"trim: {error}") from None
    report(folder)


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m aurim.trim")
    bench()


if __name__ == "__main__":
    main(sys.argv[1:])
