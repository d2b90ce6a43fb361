"""AURIM DC model"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

from aurim import budget, decks, matching
from aurim.matching import _positive
from aurim.measure import _number, spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
MIRROR_RATIO = 2.15
BLOCKS = {
    "mirror": "benches/blocks/mirror_dc.sp",
    "fold": "benches/blocks/fold_dc.sp",
    "buffer": "benches/blocks/buffer_dc.sp",
    "first_stage": "benches/blocks/buffer_dc.sp",
    "chain": "benches/model_chain.sp",
}
FIGURES = {
    "mirror": ["sense_v", "vcasn_v", "x_v", "ratio", "ratio_at_sense", "held_vcasn_v",
               "out_conductance_per_v", "out_conductance_mid_per_v"],
    "fold": ["sense_v", "vcasn_v", "x_v", "forced_x_v", "vcasp_v", "pa_v", "pb_v", "load_v", "load_ohm",
             "load_low_v", "gain_error_load_low_pct", "load_high_v", "gain_error_load_high_pct"],
    "buffer": ["sense_v", "vcasn_v", "ibias_v", "twin_ibias_v", "inp_low_v", "offset_low_mv",
               "loop_gain_low_db", "inp_high_v", "offset_high_mv", "loop_gain_high_db"],
    "first_stage": ["pair_side_gm_s", "pair_side_id_a", "tail_id_a", "bottom_gm_s", "top_gm_s", "trim_sink_id_a"],
    "chain": ["iin_a", "sense_v", "vcasn_v", "x_v", "ibias_v", "load_v", "vout_v", "load_ohm",
              "mirror_error_pct", "fold_error_pct", "buffer_error_pct", "chain_error_pct"],
}

# Blocks whose bench reads their devices, and so runs on their schematic with these settings
# Extraction adds capacitance only, so the schematic's DC operating point is the drawn cell's.
SCHEMATIC = {"first_stage": ("aurim_buffer",)}
SETTINGS = {"first_stage": {"device_figures": 1}}

# Each block bench node against the whole chain: (block, its figure, the chain's figure)
JOINS = [
    ("mirror", "sense_v", "sense_v"), ("mirror", "vcasn_v", "vcasn_v"), ("mirror", "x_v", "x_v"),
    ("mirror", "held_vcasn_v", "vcasn_v"),
    ("fold", "sense_v", "sense_v"), ("fold", "vcasn_v", "vcasn_v"), ("fold", "x_v", "x_v"),
    ("fold", "forced_x_v", "x_v"),
    ("buffer", "sense_v", "sense_v"), ("buffer", "vcasn_v", "vcasn_v"), ("buffer", "ibias_v", "ibias_v"),
    ("buffer", "twin_ibias_v", "ibias_v"),
]
JOIN_TOLERANCE_V = 3e-3
JOIN_TOLERANCE_REL = 0.02

SLOPE_STEP = 0.05
LOW_CURRENTS = (5e-6, 10e-6)
SWEEP_CURRENTS = [5e-6] + [round(step * 10e-6, 12) for step in range(1, 21)]
LIMITS = {"iin": (5e-6, 200e-6), "vdd": (1.62, 1.98), "temp": (-40.0, 105.0)}
PROCESSES = {
    "tt": ("signoff/aurim.toml", "tt_1v80_27"),
    "ss": ("signoff/aurim.toml", "ss_1v62_m40"),
    "ff": ("signoff/aurim.toml", "ff_1v98_105"),
    "sf": ("signoff/crossings/aurim_crossings.toml", "sf_1v62_m40"),
    "fs": ("signoff/crossings/aurim_crossings.toml", "fs_1v62_105"),
}
FINISHED = "model: finished"

# Trim and offset
TRIM_DIODE_UNITS = 36
PFET_AVT_MV_UM = 5.856
PAIR_DEVICE = (50.0, 0.3)
PAIR_DEVICES_PER_SIDE = 2
BOTTOM_DEVICE = (15.0, 3.0)
TOP_DEVICE = (67.0, 2.5)
SIGMAS = 3.0
CALIBRATION_LINES = ["model_trim_step_mv", "model_offset_sigma_mv", "model_residual_mean_mv",
                     "model_residual_sigma_mv", "model_residual_max_mv", "model_untrimmed_error_pct",
                     "model_untrimmed_3sigma_pct", "model_calibrated_error_pct", "model_calibrated_3sigma_pct"]


class ModelError(Exception):
    """A block bench that did not run or did not print what the model reads."""


# Mirror term

# ratio(V_X) = ratio(V_SENSE) * (1 + g_out/I_out * (V_X - V_SENSE)),
# error = 2.15 * ratio(V_X) - 1, with g_out/I_out taken halfway between the two drain voltages
def mirror_error(ratio_at_sense, conductance_per_v, x_v, sense_v):
    ratio = _number("ratio_at_sense", ratio_at_sense) * (
        1.0 + _number("conductance_per_v", conductance_per_v) * (_number("x_v", x_v) - _number("sense_v", sense_v)))
    return MIRROR_RATIO * ratio - 1.0


# Fold term

# error(V_LOAD) = error(V1) + (error(V2) - error(V1)) * (V_LOAD - V1) / (V2 - V1),
# the output side's conductance seen as a straight line in LOAD between two forced levels
def fold_error(load_v, low_v, error_low, high_v, error_high):
    return _between(load_v, low_v, error_low, high_v, error_high)


def _between(x, x1, y1, x2, y2):
    x, x1, y1, x2, y2 = (_number(name, value) for name, value in
                         (("level", x), ("low level", x1), ("low value", y1), ("high level", x2), ("high value", y2)))
    if x1 == x2:
        raise ValueError(f"the two levels are both {x1}, so no line runs through them")
    return y1 + (y2 - y1) * (x - x1) / (x2 - x1)


# Buffer term

# VOUT = A / (1 + A) * (INP + V_OS), so VOUT / INP - 1 = (A V_OS - INP) / ((1 + A) INP)
def buffer_error(inp_v, loop_gain, offset_v):
    inp_v, loop_gain, offset_v = _number("inp_v", inp_v), _number("loop_gain", loop_gain), _number("offset_v", offset_v)
    if inp_v <= 0 or loop_gain <= 0:
        raise ValueError(f"the buffer term needs a positive INP and loop gain, got {inp_v} V and {loop_gain}")
    return (loop_gain * offset_v - inp_v) / ((1.0 + loop_gain) * inp_v)


# V_OS = ((VOUT - INP) (1 + A) + INP) / A, the same relation solved for the offset
def input_offset(inp_v, output_minus_input_v, loop_gain):
    inp_v, difference, loop_gain = (_number("inp_v", inp_v), _number("output_minus_input_v", output_minus_input_v),
                                    _number("loop_gain", loop_gain))
    if loop_gain <= 0:
        raise ValueError(f"loop gain must be positive, got {loop_gain}")
    return (difference * (1.0 + loop_gain) + inp_v) / loop_gain


def decibels_to_gain(decibels):
    return 10.0 ** (_number("loop gain in dB", decibels) / 20.0)


# Whole chain

# VOUT = IIN * R_load / 2.15 * (1 + mirror) (1 + fold) (1 + buffer)
def output_voltage(iin, load_ohm, mirror, fold, buffer):
    iin, load_ohm = _number("iin", iin), _number("load_ohm", load_ohm)
    return iin * load_ohm / MIRROR_RATIO * (1.0 + _number("mirror", mirror)) * (1.0 + _number("fold", fold)) * (
        1.0 + _number("buffer", buffer))


# slope error = (VOUT2 - VOUT1) / (IIN2 - IIN1) / (R_load / 2.15) - 1
def slope_error(iin_low, vout_low, iin_high, vout_high, load_ohm):
    iin_low, iin_high = _number("iin_low", iin_low), _number("iin_high", iin_high)
    if iin_low == iin_high:
        raise ValueError("the two currents of a slope are equal")
    slope = (_number("vout_high", vout_high) - _number("vout_low", vout_low)) / (iin_high - iin_low)
    return slope / (_number("load_ohm", load_ohm) / MIRROR_RATIO) - 1.0


# Calibrated mode

# n UT = I_side / gm_side, from the first stage's operating point
def slope_voltage(side_current, side_gm):
    return _positive("side_current", side_current) / _positive("side_gm", side_gm)


# I_trim = I(XMtrim_sink) / 36, one unit's share of the trim diode
def trim_unit_current(sink_current):
    return _positive("sink_current", sink_current) / TRIM_DIODE_UNITS


# step = 2 n UT I_trim / I_tail, one unit's current over one side's gm
def trim_step(side_current, side_gm, unit_current, tail_current):
    return 2.0 * slope_voltage(side_current, side_gm) * _positive("unit_current", unit_current) / _positive(
        "tail_current", tail_current)


# Take the residual as uniform over the step below zero, (-step, 0].

# mean = -step / 2
def residual_mean(step):
    return -_positive("step", step) / 2.0


# sigma = step / sqrt(12)
def residual_sigma(step):
    return _positive("step", step) / math.sqrt(12.0)


# |residual| < step
def residual_largest(step):
    return _positive("step", step)


# sigma_VT = A_VT / sqrt(W L)
# The kit's pfet_01v8 applies its size factor to the corner shift only, not to the mismatch term.
def pfet_vth_sigma(width_um, length_um):
    return matching.vth_sigma(PFET_AVT_MV_UM, width_um, length_um)


# sigma_side = sigma_VT / sqrt(m), m devices of one draw each at equal gm
def side_vth_sigma(device_sigma, devices):
    return _positive("device_sigma", device_sigma) / math.sqrt(_positive("devices", devices))


# sigma_OS = sqrt(2 (sigma_pair^2 + sum of (gm_k / gm_side sigma_VT,k)^2)), one device k on each side
def offset_sigma(pair_sigma, side_gm, loads):
    side_gm = _positive("side_gm", side_gm)
    total = _positive("pair_sigma", pair_sigma) ** 2
    for gm, sigma in loads:
        total += (_positive("load gm", gm) / side_gm * _positive("load sigma", sigma)) ** 2
    return math.sqrt(2.0 * total)


def buffer_offset_sigma(buffer):
    """The untrimmed offset sigma from buffer_dc's first stage: the pair, the NMOS bottoms and the PMOS top sources."""
    pair = side_vth_sigma(pfet_vth_sigma(*PAIR_DEVICE), PAIR_DEVICES_PER_SIDE)
    loads = [(buffer["bottom_gm_s"], budget.nfet_vth_sigma(*BOTTOM_DEVICE)),
             (buffer["top_gm_s"], pfet_vth_sigma(*TOP_DEVICE))]
    return offset_sigma(pair, buffer["pair_side_gm_s"], loads)


def buffer_trim_step(buffer):
    unit = trim_unit_current(buffer["trim_sink_id_a"])
    return trim_step(buffer["pair_side_id_a"], buffer["pair_side_gm_s"], unit, buffer["tail_id_a"])


# error = V_OS / VOUT
def offset_error(offset_v, vout):
    return _number("offset_v", offset_v) / _positive("vout", vout)


def terms(blocks, iin, offset_v=None):
    """The model's terms and VOUT at one current, from the block benches run there.

    offset_v, when given, stands for the buffer's offset in place of buffer_dc's, as after a search.
    """
    mirror, fold, buffer = blocks["mirror"], blocks["fold"], blocks["buffer"]
    mirror_term = mirror_error(mirror["ratio_at_sense"], mirror["out_conductance_mid_per_v"],
                               mirror["x_v"], mirror["sense_v"])
    load_ohm = fold["load_ohm"]

    # take LOAD from the model itself, before the fold and buffer terms
    load_v = iin * load_ohm / MIRROR_RATIO * (1.0 + mirror_term)
    fold_term = fold_error(load_v, fold["load_low_v"], fold["gain_error_load_low_pct"] / 100.0,
                           fold["load_high_v"], fold["gain_error_load_high_pct"] / 100.0)
    load_v *= 1.0 + fold_term

    # read the buffer's offset and gain at its two levels, then at LOAD
    gains, offsets = {}, {}
    for side in ("low", "high"):
        gains[side] = decibels_to_gain(buffer[f"loop_gain_{side}_db"])
        offsets[side] = input_offset(buffer[f"inp_{side}_v"], buffer[f"offset_{side}_mv"] / 1000.0, gains[side])
    gain = _between(load_v, buffer["inp_low_v"], gains["low"], buffer["inp_high_v"], gains["high"])
    offset = _between(load_v, buffer["inp_low_v"], offsets["low"], buffer["inp_high_v"], offsets["high"])
    if offset_v is not None:
        offset = _number("offset_v", offset_v)
    buffer_term = buffer_error(load_v, gain, offset)

    return {"mirror": mirror_term, "fold": fold_term, "buffer": buffer_term, "load_ohm": load_ohm,
            "load_v": load_v, "loop_gain": gain, "offset_v": offset,
            "vout": output_voltage(iin, load_ohm, mirror_term, fold_term, buffer_term)}


# Block bench runs

def parse_figures(text, names, where):
    """The figures named in names from ngspice's 'name = value' lines; any missing or garbled one stops."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        found.setdefault(name, value)
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{where} printed no '{name} = number' line")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{where} printed {name} = {found[name]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where} printed {name} = {found[name]}, which is not finite")
        figures[name] = value
    return figures


def run_deck(folder, header, netlist, block, iin):
    name = f"{block}_{iin * 1e6:.6g}ua".replace(".", "p")
    deck = folder / f"{name}.sp"
    try:
        deck.write_text(decks.block_deck(ROOT / BLOCKS[block], header, netlist, iin, SETTINGS.get(block)))
        output = decks.run(deck, folder / f"{name}.log")
    except decks.DeckError as error:
        raise ModelError(str(error)) from None
    return parse_figures(output, FIGURES[block], f"{BLOCKS[block]} at {iin * 1e6:.6g} uA")


def block_netlists(folder, netlist):
    """The run's cells for each block, with the cells whose devices a block reads taken from their schematics."""
    found = {}
    for block in BLOCKS:
        cells = SCHEMATIC.get(block, ())
        if not cells:
            found[block] = netlist
            continue
        try:
            found[block] = decks.with_schematic(netlist, cells, folder / f"cells_{block}.spice")
        except (decks.DeckError, OSError) as error:
            raise ModelError(str(error)) from None
        print(f"model: {block} from {BLOCKS[block]} reads the devices of the schematic {', '.join(cells)}, "
              "since extraction adds capacitance only and moves no DC point", flush=True)
    return found


def run_blocks(folder, header, netlist, currents, chain=True):
    """Every block bench, and the chain when asked, at every current; two ngspice runs at a time.

    The buffer's first stage joins the buffer's own figures.
    """
    blocks = list(BLOCKS) if chain else [name for name in BLOCKS if name != "chain"]
    netlists = block_netlists(folder, netlist)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for iin in currents:
            for block in blocks:
                jobs[(block, iin)] = pool.submit(run_deck, folder, header, netlists[block], block, iin)
        results = {}
        for key, job in jobs.items():
            results[key] = job.result()
    by_current = {iin: {block: results[(block, iin)] for block in blocks} for iin in currents}
    for runs in by_current.values():
        runs["buffer"].update(runs.pop("first_stage"))
    if chain:
        for iin, runs in by_current.items():
            check_joins(runs, iin)
    return by_current


def check_joins(runs, iin):
    """Each block bench's VCASN, X, SENSE and IBIAS against the whole chain at the same current."""
    for block, name, chain_name in JOINS:
        value, reference = runs[block][name], runs["chain"][chain_name]
        difference = abs(value - reference)
        if difference > JOIN_TOLERANCE_V or difference > JOIN_TOLERANCE_REL * abs(reference):
            raise ModelError(
                f"{BLOCKS[block]} at {iin * 1e6:.6g} uA has {name} = {value:.6g} V where the whole chain has "
                f"{reference:.6g} V, {difference * 1e3:.3g} mV apart, so the block bench is not at the circuit's "
                f"operating point")


# Figures

def percent(value):
    return f"{100.0 * value:.6g}"


def point_figures(runs, iin):
    """Model and transistors at iin, with the slope from iin times 0.95 and 1.05."""
    low, high = iin * (1 - SLOPE_STEP), iin * (1 + SLOPE_STEP)
    model = {current: terms(runs[current], current) for current in (low, iin, high)}
    load_ohm = model[iin]["load_ohm"]
    model_slope = slope_error(low, model[low]["vout"], high, model[high]["vout"], load_ohm)

    chain = {current: runs[current]["chain"] for current in (low, iin, high)}
    transistor_slope = slope_error(chain[low]["iin_a"], chain[low]["vout_v"], chain[high]["iin_a"],
                                   chain[high]["vout_v"], chain[iin]["load_ohm"])
    middle, reference = model[iin], chain[iin]
    return {
        "slope_diff_pct": percent(model_slope - transistor_slope),
        "model_slope_error_pct": percent(model_slope),
        "transistor_slope_error_pct": percent(transistor_slope),
        "mirror_term_diff_pct": percent(middle["mirror"] - reference["mirror_error_pct"] / 100.0),
        "fold_term_diff_pct": percent(middle["fold"] - reference["fold_error_pct"] / 100.0),
        "buffer_term_diff_pct": percent(middle["buffer"] - reference["buffer_error_pct"] / 100.0),
        "model_mirror_term_pct": percent(middle["mirror"]),
        "model_fold_term_pct": percent(middle["fold"]),
        "model_buffer_term_pct": percent(middle["buffer"]),
        "model_vout_v": f"{middle['vout']:.6g}",
        "transistor_vout_v": f"{reference['vout_v']:.6g}",
        "model_buffer_offset_mv": f"{middle['offset_v'] * 1e3:.4g}",
        "model_loop_gain_db": f"{20 * math.log10(middle['loop_gain']):.4g}",
    }


def low_current_figures(runs):
    figures, worst = {}, 0.0
    for iin in LOW_CURRENTS:
        model = terms(runs[iin], iin)
        transistor = runs[iin]["chain"]["vout_v"] * iin / runs[iin]["chain"]["iin_a"]
        difference = model["vout"] / transistor - 1.0
        figures[f"low_current_diff_{iin * 1e6:.0f}ua_pct"] = percent(difference)
        figures[f"model_buffer_term_{iin * 1e6:.0f}ua_pct"] = percent(model["buffer"])
        worst = difference if abs(difference) > abs(worst) else worst
    figures["low_current_diff_pct"] = percent(worst)
    return figures


def calibration(runs, iin):
    """Trim step, residual, offset sigma and the error before and after a search at iin, from the model."""
    buffer = runs[iin]["buffer"]
    step = buffer_trim_step(buffer)
    sigma = buffer_offset_sigma(buffer)
    untrimmed = terms(runs[iin], iin)
    calibrated = terms(runs[iin], iin, offset_v=residual_mean(step))
    ideal = iin * untrimmed["load_ohm"] / MIRROR_RATIO
    return {
        "step": step, "residual_mean": residual_mean(step), "residual_sigma": residual_sigma(step),
        "residual_largest": residual_largest(step), "offset_sigma": sigma,
        "untrimmed": untrimmed["vout"] / ideal - 1.0,
        "untrimmed_spread": offset_error(SIGMAS * sigma, untrimmed["vout"]),
        "calibrated": calibrated["vout"] / ideal - 1.0,
        "calibrated_spread": offset_error(SIGMAS * residual_sigma(step), calibrated["vout"]),
    }


def calibration_figures(runs, iin):
    found = calibration(runs, iin)
    return {
        "model_trim_step_mv": f"{found['step'] * 1e3:.6g}",
        "model_residual_mean_mv": f"{found['residual_mean'] * 1e3:.6g}",
        "model_residual_sigma_mv": f"{found['residual_sigma'] * 1e3:.6g}",
        "model_residual_max_mv": f"{found['residual_largest'] * 1e3:.6g}",
        "model_offset_sigma_mv": f"{found['offset_sigma'] * 1e3:.6g}",
        "model_untrimmed_error_pct": percent(found["untrimmed"]),
        "model_untrimmed_3sigma_pct": percent(found["untrimmed_spread"]),
        "model_calibrated_error_pct": percent(found["calibrated"]),
        "model_calibrated_3sigma_pct": percent(found["calibrated_spread"]),
    }


def low_end_figures(runs):
    """The error at 5 and 10 uA before and after a search, and the worse of the two as mean plus 3 sigma."""
    figures, worst = {}, {"untrimmed": 0.0, "calibrated": 0.0}
    for iin in LOW_CURRENTS:
        found = calibration(runs, iin)
        tag = f"{iin * 1e6:.0f}ua"
        for mode in worst:
            figures[f"model_{mode}_error_{tag}_pct"] = percent(found[mode])
            figures[f"model_{mode}_3sigma_{tag}_pct"] = percent(found[f"{mode}_spread"])
            worst[mode] = max(worst[mode], abs(found[mode]) + found[f"{mode}_spread"])
    for mode, value in worst.items():
        figures[f"model_low_end_{mode}_pct"] = percent(value)
    return figures


def budget_figures(folder, header, netlist, iin):
    """Noise, rejection and ratio spread from the budget, with its noise and rejection against its own whole chain."""
    try:
        result = budget.run_budget(folder, header, netlist, iin)
    except Exception as error:
        raise ModelError(f"aurim.budget.run_budget failed at {iin * 1e6:g} uA: {error}") from error
    for key in ("noise_uvrms", "noise_chain_uvrms", "psrr_1mhz_db", "psrr_chain_1mhz_db", "psrr_100mhz_db",
                "ratio_spread"):
        if key not in result:
            raise ModelError(f"aurim.budget.run_budget returned no {key}")
    value = {key: _number(key, result[key]) for key in result if key.endswith(("_uvrms", "_db", "_spread"))}
    return {
        "model_noise_uvrms": f"{value['noise_uvrms']:.6g}",
        "model_psrr_1mhz_db": f"{value['psrr_1mhz_db']:.6g}",
        "model_psrr_100mhz_db": f"{value['psrr_100mhz_db']:.6g}",
        "model_ratio_spread": f"{value['ratio_spread']:.6g}",
        "noise_diff_pct": f"{100.0 * (value['noise_uvrms'] / value['noise_chain_uvrms'] - 1.0):.6g}",
        "psrr_diff_db": f"{value['psrr_1mhz_db'] - value['psrr_chain_1mhz_db']:.6g}",
    }


def linearity_rows(runs):
    rows = []
    for iin in SWEEP_CURRENTS:
        model = terms(runs[iin], iin)
        chain = runs[iin]["chain"]
        transistor_error = chain["vout_v"] / (chain["iin_a"] * chain["load_ohm"] / MIRROR_RATIO) - 1.0
        model_error = model["vout"] / (iin * model["load_ohm"] / MIRROR_RATIO) - 1.0
        rows.append((iin * 1e6, chain["vout_v"], model["vout"], 100 * transistor_error, 100 * model_error,
                     100 * (model_error - transistor_error)))
    return rows


def write_linearity(path, rows):
    lines = ["iin_ua,transistor_vout_v,model_vout_v,transistor_error_pct,model_error_pct,diff_pct"]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# Command bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through the sign-off tool's model bench")
    return value


def spice_current(text):
    """A current as signoff passes it, in A or with a SPICE suffix such as 100u."""
    try:
        return spice_number(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_IIN = {text!r} is not a current") from None


def bench():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")

    # copy the header without its iin, which each deck sets for itself
    header = folder / "model_header.spice"
    text = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
    header.write_text(re.sub(r"(?im)^\.param\s+iin\s*=.*$", "", text))

    # the slope's three points, the low end, and the whole sweep when asked
    point = spice_current(os.environ["SIGNOFF_IIN"]) if os.environ.get("SIGNOFF_IIN") else 100e-6
    currents = [point * (1 - SLOPE_STEP), point, point * (1 + SLOPE_STEP)]
    if not os.environ.get("SIGNOFF_IIN"):
        currents += list(LOW_CURRENTS)
    sweep = os.environ.get("AURIM_LINEARITY_CSV")
    if sweep:
        currents = sorted(set(currents) | set(SWEEP_CURRENTS))
    print(f"model: running the block benches and the chain at {', '.join(f'{c * 1e6:.6g}' for c in currents)} uA",
          flush=True)
    runs = run_blocks(folder, header, netlist, currents)
    print("model: every block bench's SENSE, VCASN, X and IBIAS agree with the whole chain within 3 mV")

    figures = point_figures(runs, point)
    if not os.environ.get("SIGNOFF_IIN"):
        figures.update(low_current_figures(runs))
    if sweep:
        rows = linearity_rows(runs)
        write_linearity(pathlib.Path(sweep), rows)
        worst = max(rows, key=lambda row: abs(row[5]))
        print(f"model: wrote {sweep}")
        figures["linearity_worst_diff_pct"] = f"{worst[5]:.6g}"
        figures["linearity_worst_iin_ua"] = f"{worst[0]:.6g}"
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)

    # add the trim step, the residual and the offset before and after a search
    figures = calibration_figures(runs, point)
    if not os.environ.get("SIGNOFF_IIN"):
        figures.update(low_end_figures(runs))
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)

    # add the budget last, so that a circuit fault that voids its operating point still leaves the DC figures
    # The rows on noise_diff_pct and psrr_diff_db then go unmeasured, which fails them.
    try:
        spread = budget_figures(folder, header, netlist, point)
    except ModelError as error:
        print(f"model: {error}; no noise, rejection or ratio spread is printed")
    else:
        for name, value in spread.items():
            print(f"{name} = {value}")
    print(FINISHED)


# Command line

def check_input(arguments):
    """Refuse a point outside the specification before anything runs."""
    for name, unit, scale in (("iin", "A", 1.0), ("vdd", "V", 1.0), ("temp", "C", 1.0)):
        value = getattr(arguments, name)
        low, high = LIMITS[name]
        if not math.isfinite(value) or not low <= value <= high:
            raise ModelError(f"--{name} {value:g} {unit} is outside the specification's {low:g} to {high:g} {unit}")
    if arguments.process not in PROCESSES:
        raise ModelError(f"--process {arguments.process} is unknown; use one of {', '.join(PROCESSES)}")


def command_line(arguments):
    check_input(arguments)
    config, corner = PROCESSES[arguments.process]
    out = ROOT / "build" / "model"
    command = ["signoff", "sim", config, "model", "--corner", corner, "--at", f"vdd={arguments.vdd:g}",
               "--at", f"temp={arguments.temp:g}", "--at", f"vdd_domain={arguments.vdd:g}",
               "--at", f"iin={arguments.iin:g}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # read the command's own log, since signoff judges the rows at this point too
    logs = sorted((out / "spec" / "model").glob(f"{corner}*/command.log"))
    text = logs[-1].read_text() if len(logs) == 1 else ""
    if FINISHED not in text:
        raise ModelError("the model bench did not finish:\n" + result.stdout + result.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
    if "model_noise_uvrms" not in figures:
        raise ModelError(f"the budget printed no noise or rejection; see {logs[-1]}")
    missing = [name for name in CALIBRATION_LINES if name not in figures]
    if missing:
        raise ModelError(f"the model bench printed no {', '.join(missing)}; see {logs[-1]}")
    value = {name: float(figures[name]) for name in CALIBRATION_LINES}
    level = f"{arguments.iin * 1e6:g} uA"
    print(f"AURIM model at {level}, VDDA {arguments.vdd:g} V, {arguments.temp:g} C, "
          f"process {arguments.process} (res and cap of {corner})")
    print(f"slope error (model): {float(figures['model_slope_error_pct']):.4f} %")
    print(f"output noise, 1 kHz to 1 MHz (model): {float(figures['model_noise_uvrms']):.2f} uV")
    print(f"supply rejection at 1 MHz (model): {float(figures['model_psrr_1mhz_db']):.2f} dB")
    print(f"trim step (model): {value['model_trim_step_mv']:.4f} mV")
    print(f"buffer offset sigma before trim (model): {value['model_offset_sigma_mv']:.3f} mV")
    print(f"residual offset after the search (model): mean {value['model_residual_mean_mv']:.4f} mV, "
          f"sigma {value['model_residual_sigma_mv']:.4f} mV, at most {value['model_residual_max_mv']:.4f} mV")
    print(f"error at {level} untrimmed (model): {value['model_untrimmed_error_pct']:+.3f} % systematic, "
          f"3 sigma {value['model_untrimmed_3sigma_pct']:.2f} % from the offset")
    print(f"error at {level} calibrated (model): {value['model_calibrated_error_pct']:+.3f} % mean, "
          f"3 sigma {value['model_calibrated_3sigma_pct']:.3f} % from the residual")


def linearity_summary(folder):
    """Worst disagreement between model and transistors in each corner's sweep."""
    paths = sorted(pathlib.Path(folder).glob("*.csv"))
    if not paths:
        raise ModelError(f"no sweep in {folder}; run make linearity")
    for path in paths:
        lines = path.read_text().splitlines()
        if not lines or lines[0] != "iin_ua,transistor_vout_v,model_vout_v,transistor_error_pct,model_error_pct,diff_pct":
            raise ModelError(f"{path} does not start with the sweep's header line")
        rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
        if len(rows) != len(SWEEP_CURRENTS):
            raise ModelError(f"{path} has {len(rows)} currents, not {len(SWEEP_CURRENTS)}")
        worst = max(rows, key=lambda row: abs(row[5]))
        error = max(rows, key=lambda row: abs(row[3]))
        print(f"{path.stem}: worst model - transistor {worst[5]:+.4f} % at {worst[0]:g} uA; "
              f"transistor error {error[3]:+.4f} % at {error[0]:g} uA is the largest")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m aurim.model", description="AURIM DC model")
    parser.add_argument("--bench", action="store_true", help="run as the sign-off's model bench")
    parser.add_argument("--iin", type=float, help="input current in A")
    parser.add_argument("--vdd", type=float, default=1.8, help="VDDA in V")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--process", default="tt", help="tt, ss, ff, sf or fs")
    parser.add_argument("--linearity-summary", metavar="FOLDER", help="print the worst figures of each sweep")
    arguments = parser.parse_args(argv)
    if arguments.bench:
        bench()
    elif arguments.linearity_summary:
        linearity_summary(arguments.linearity_summary)
    elif arguments.iin is None:
        raise ModelError("give --iin in A, for example --iin 1e-4")
    else:
        command_line(arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
