"""Noise, supply and ratio-spread budget"""

import cmath
import math
import os
import pathlib
import re
import sys

from aurim import decks, matching, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "blocks"
DECKS = ("budget_unit", "budget_noise", "budget_supply")
FREQUENCIES = ("1mhz", "100mhz")

# Threshold mismatch of nfet_01v8
# The kit's sky130_fd_pr__nfet_01v8 sets delvto = swx_vth times a size factor, where swx_vth
# holds sw_mm_vth0_sky130_fd_pr__nfet_01v8 * AGAUSS(0, 1, 1) / sqrt(l w), and
# sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3 V um (models_global.spice in
# libs.tech/combined/continuous, which signoff includes). The size factor is
# (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w l) + 0.999) (models_fet.spice, same
# folder): 0.9991 for W 12 L 3, 1.113 for W 12 L 0.5. The subcircuit's mobility, oxide and
# saturation-velocity mismatch lines are commented out, so sigma_beta is zero.
NFET_AVT_MV_UM = 3.356
NFET_SIGMA_BETA = 0.0
UNIT = {"bottom": (12.0, 3.0), "cascode": (12.0, 0.5)}
HALF = {"bottom": (6.0, 3.0), "cascode": (6.0, 0.5)}
OUTPUT_UNITS = 10
REFERENCE_UNITS = 21


class BudgetError(Exception):
    """A block bench failed, or printed a figure that the budget cannot use."""


def _finite(name, value):
    try:
        value = complex(value) if isinstance(value, complex) else float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not cmath.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


# Ratio spread

def nfet_size_factor(width_um, length_um):
    return (0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965) * (0.001 * 56 / (width_um * length_um) + 0.999)


# sigma_VT = A_VT / sqrt(W L) times the kit's size factor
def nfet_vth_sigma(width_um, length_um):
    return matching.vth_sigma(NFET_AVT_MV_UM, width_um, length_um) * nfet_size_factor(width_um, length_um)


# sigma_I/I = sqrt((b sigma_beta)^2 + (b gm/I sigma_VT,bottom)^2 + (gds/I s sigma_VT,cascode)^2)
# with b the bottom's share and s the cascode's share of the middle node's conductance
def stack_sigma(unit, group, sizes):
    bottom = matching.unit_current_sigma(unit[f"gm_id_{group}"], nfet_vth_sigma(*sizes["bottom"]), NFET_SIGMA_BETA)
    cascode = matching.cascode_current_sigma(unit[f"gds_id_{group}"], unit[f"cascode_share_{group}"], nfet_vth_sigma(*sizes["cascode"]))
    return matching.stack_current_sigma(bottom, cascode, unit[f"bottom_share_{group}"])


# sigma_R/R of 10 outputs over 21 references plus the half unit at its own current and sigma
def ratio_spread(unit):
    """Relative sigma of the mirror ratio from the unit bench's gm/I, gds/I and conductance shares."""
    reference = stack_sigma(unit, "reference", UNIT)
    output = stack_sigma(unit, "output", UNIT)
    half = stack_sigma(unit, "half", HALF)
    return matching.ratio_spread(reference, OUTPUT_UNITS, REFERENCE_UNITS, unit["half_current_ratio"], half, output)


# Output noise

# v = i_mirror R_load G_fold G_buffer
def mirror_noise_at_vout(current_rms, load_ohm, fold_gain, buffer_gain):
    return fold_noise_at_vout(current_rms, load_ohm, buffer_gain) * _finite("fold_gain", fold_gain)


# v = i_fold R_load G_buffer
def fold_noise_at_vout(current_rms, load_ohm, buffer_gain):
    return _finite("current_rms", current_rms) * _finite("load_ohm", load_ohm) * _finite("buffer_gain", buffer_gain)


# v = v_load G_buffer
def load_noise_at_vout(voltage_rms, buffer_gain):
    return _finite("voltage_rms", voltage_rms) * _finite("buffer_gain", buffer_gain)


# v_total = sqrt(sum of v_k^2), the blocks' noise being uncorrelated
def output_noise(contributions):
    """Total rms noise at VOUT from contributions already at VOUT and integrated over the band."""
    if not contributions:
        raise ValueError("no noise contributions were given")
    total = 0.0
    for name, value in contributions.items():
        value = _finite(f"noise contribution {name}", value)
        if value < 0:
            raise ValueError(f"noise contribution {name} must not be negative, got {value}")
        total += value**2
    return math.sqrt(total)


# Supply rejection

# H_fold = G_buffer (H_fold,LOAD + H_VCASP,LOAD), VCASP following VDDA exactly
def fold_path(fold_load, vcasp_load, buffer_gain):
    return buffer_gain * (fold_load + vcasp_load)


# H_VCASP = G_buffer H_VCASP,LOAD (r_VCASP - 1), VCASP's departure from VDDA
def vcasp_path(vcasp_load, vcasp_ripple, buffer_gain):
    return buffer_gain * vcasp_load * (vcasp_ripple - 1)


# H_bias = H_bias,VOUT - G_buffer H_VCASP,LOAD r_VCASP, every other bias line
def bias_path(bias_vout, vcasp_load, vcasp_ripple, buffer_gain):
    return bias_vout - buffer_gain * vcasp_load * vcasp_ripple


# PSRR = -20 log10 |sum of H_k|, the paths carrying one ripple in amplitude and phase
def rejection_db(transfers):
    total = sum(complex(_finite(f"transfer {name}", value)) for name, value in transfers.items())
    if abs(total) == 0:
        raise ValueError("the paths add to zero, so the rejection is unbounded")
    return -20.0 * math.log10(abs(total))


def supply_rejection(paths):
    """Rejection in dB at 1 MHz and 100 MHz from each path's (1 MHz, 100 MHz) complex VDDA-to-VOUT transfer."""
    if not paths:
        raise ValueError("no supply paths were given")
    at = {}
    for index, frequency in enumerate(FREQUENCIES):
        transfers = {}
        for name, pair in paths.items():
            if not isinstance(pair, (tuple, list)) or len(pair) != 2:
                raise ValueError(f"path {name} must be a pair of transfers at 1 MHz and 100 MHz")
            transfers[name] = pair[index]
        at[frequency] = rejection_db(transfers)
    return at["1mhz"], at["100mhz"]


# Block decks

def run_deck(folder, bench, header, netlist, iin):
    """Write and run one block deck, and return its standard output."""
    folder = pathlib.Path(folder)
    try:
        deck = folder / f"{bench}.sp"
        deck.write_text(decks.block_deck(BENCHES / f"{bench}.sp", header, netlist, iin))
        return decks.run(deck, folder / f"{bench}.log")
    except decks.DeckError as error:
        raise BudgetError(str(error)) from None


# Printed figures

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")
CONTRIBUTION = re.compile(r"^onoise_total([._]\S+) = (\S+)$")


def _value(bench, name, text):
    try:
        return float(text)
    except ValueError:
        raise BudgetError(f"{bench} printed {name} = {text.strip()!r}, which is not a number") from None


def parse_figures(text, bench):
    """The name = value lines of a block bench outside its contribution listings."""
    figures = {}
    listing = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("contributions begin"):
            listing = True
        elif line == "contributions end":
            listing = False
        elif not listing:
            match = FIGURE.match(line)
            if match:
                value = _value(bench, match[1], match[2])
                if not math.isfinite(value):
                    raise BudgetError(f"{bench} printed {match[1]} = {value}")
                figures[match[1]] = value
    return figures


def _device_totals(entries):
    """Keep each device's own total: a name that other entries extend by a generator suffix."""
    names = sorted(entries)
    totals = {}
    for index, name in enumerate(names[:-1]):
        following = names[index + 1]
        if following.startswith(name) and following[len(name)] in "._":
            totals[name] = entries[name]
    return totals


def parse_contributions(text, bench):
    """Integrated noise of each block at each listed output, from ngspice's per-device totals.

    Returns {output: {block: rms}}; a device belongs to the instance under the bench's top
    instance, such as mirror for m.xopen.xmirror.x41.msky130_fd_pr__nfet_01v8.
    """
    listings = {}
    output = None
    for line in text.splitlines():
        line = line.strip()
        begin = re.match(r"contributions begin (\w+)$", line)
        if begin:
            output = begin[1]
            listings[output] = {}
        elif line == "contributions end":
            output = None
        elif output:
            match = CONTRIBUTION.match(line)
            if match:
                listings[output][match[1]] = _value(bench, "onoise_total" + match[1], match[2])
            elif line.startswith("onoise_total = "):
                listings[output][""] = _value(bench, "onoise_total", line.split("=", 1)[1])

    found = {}
    for output, entries in listings.items():
        if "" not in entries:
            raise BudgetError(f"{bench} listed no onoise_total for {output}")
        total = entries.pop("")
        blocks = {}
        for name, value in _device_totals(entries).items():
            path = name.lstrip("._").split(".")
            block = path[2].removeprefix("x") if len(path) > 3 else path[1]
            blocks[block] = blocks.get(block, 0.0) + value**2
        if not blocks:
            raise BudgetError(f"{bench} listed no device contributions for {output}")
        summed = math.sqrt(sum(blocks.values()))
        if not math.isclose(summed, total, rel_tol=1e-3):
            raise BudgetError(f"{bench}: the devices' noise at {output} adds to {summed:.4g}, not to the total {total:.4g}")
        found[output] = {block: math.sqrt(power) for block, power in blocks.items()}
    return found


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{bench} printed no {', '.join(missing)}, so its operating point or analysis failed")
    return {name: figures[name] for name in names}


def transfer(figures, name, frequency, bench):
    parts = require(figures, [f"{name}_{frequency}_re", f"{name}_{frequency}_im"], bench)
    return complex(parts[f"{name}_{frequency}_re"], parts[f"{name}_{frequency}_im"])


# Budget from the block benches

UNIT_FIGURES = [f"{figure}_{group}" for group in ("reference", "output", "half")
                for figure in ("gm_id", "gds_id", "cascode_share", "bottom_share")] + ["half_current_ratio"]
NOISE_FIGURES = ["load_ohm", "fold_gain", "buffer_gain", "chain_noise_uvrms"]


def unit_budget(text):
    figures = parse_figures(text, "budget_unit")
    unit = require(figures, UNIT_FIGURES, "budget_unit")
    try:
        spread = ratio_spread(unit)
    except ValueError as error:
        raise BudgetError(f"budget_unit: {error}") from None
    found = {"ratio_spread": spread, "gm_id_unit": unit["gm_id_reference"]}
    found.update(unit)
    found.update(require(figures, ["op_vcasn_v", "sense_v", "x_v", "mirror_ratio"], "budget_unit"))
    return found


def noise_budget(text):
    figures = require(parse_figures(text, "budget_noise"), NOISE_FIGURES, "budget_noise")
    listings = parse_contributions(text, "budget_noise")
    missing = [output for output in ("mirror_current", "fold_current", "load_voltage", "vout_voltage") if output not in listings]
    if missing:
        raise BudgetError(f"budget_noise listed no contributions for {', '.join(missing)}")

    # refer each block's noise at its own output to VOUT
    def block(output, name):
        if name not in listings[output]:
            raise BudgetError(f"budget_noise listed no {name} devices at {output}")
        return listings[output][name]

    contributions = {
        "mirror": mirror_noise_at_vout(block("mirror_current", "mirror"), figures["load_ohm"], figures["fold_gain"], figures["buffer_gain"]),
        "fold": fold_noise_at_vout(block("fold_current", "fold"), figures["load_ohm"], figures["buffer_gain"]),
        "load": load_noise_at_vout(block("load_voltage", "load"), figures["buffer_gain"]),
        "buffer": block("vout_voltage", "buffer"),
        "bias": block("vout_voltage", "bias"),
    }
    found = {f"noise_{name}_uvrms": value * 1e6 for name, value in contributions.items()}
    found["noise_uvrms"] = output_noise(contributions) * 1e6
    found["noise_chain_uvrms"] = figures["chain_noise_uvrms"]
    found["noise_mirror_current_narms"] = block("mirror_current", "mirror") * 1e9
    found["noise_fold_current_narms"] = block("fold_current", "fold") * 1e9
    found["load_ohm"] = figures["load_ohm"]
    found["noise_vcasn_v"] = require(parse_figures(text, "budget_noise"), ["op_vcasn_v"], "budget_noise")["op_vcasn_v"]
    return found


def supply_budget(text):
    figures = parse_figures(text, "budget_supply")
    require(figures, ["chain_psrr_1mhz_db", "chain_psrr_100mhz_db"], "budget_supply")
    paths = {}
    found = {}
    for frequency in FREQUENCIES:
        gain = transfer(figures, "iload_injection_vout", frequency, "budget_supply") / transfer(figures, "iload_injection_load", frequency, "budget_supply")
        fold_load = transfer(figures, "vdda_fold_load", frequency, "budget_supply")
        vcasp_load = transfer(figures, "vcasp_injection_load", frequency, "budget_supply")
        ripple = transfer(figures, "vdda_bias_vcasp", frequency, "budget_supply")
        bias_vout = transfer(figures, "vdda_bias_vout", frequency, "budget_supply")
        at = {
            "fold": fold_path(fold_load, vcasp_load, gain),
            "vcasp": vcasp_path(vcasp_load, ripple, gain),
            "bias": bias_path(bias_vout, vcasp_load, ripple, gain),
            "buffer": transfer(figures, "vdda_buffer_vout", frequency, "budget_supply"),
        }
        for name, value in at.items():
            paths.setdefault(name, []).append(value)
            found[f"path_{name}_{frequency}_db"] = 20.0 * math.log10(abs(value)) if value else -math.inf
            found[f"path_{name}_{frequency}_deg"] = math.degrees(cmath.phase(value))
        found[f"buffer_gain_{frequency}"] = abs(gain)
    found["psrr_1mhz_db"], found["psrr_100mhz_db"] = supply_rejection({name: tuple(pair) for name, pair in paths.items()})

    # add the amplitudes alone too, as a budget that ignores the phases would
    amplitudes = {name: tuple(abs(value) for value in pair) for name, pair in paths.items()}
    found["psrr_amplitude_sum_1mhz_db"], found["psrr_amplitude_sum_100mhz_db"] = supply_rejection(amplitudes)
    found["psrr_chain_1mhz_db"] = figures["chain_psrr_1mhz_db"]
    found["psrr_chain_100mhz_db"] = figures["chain_psrr_100mhz_db"]
    found["supply_vcasn_v"] = require(figures, ["op_vcasn_v"], "budget_supply")["op_vcasn_v"]
    return found


# Check that the benches share one operating point
def same_operating_point(found, tolerance_v=0.005):
    for name in ("noise_vcasn_v", "supply_vcasn_v"):
        if abs(found[name] - found["op_vcasn_v"]) > tolerance_v:
            raise BudgetError(f"VCASN reads {found[name]:.4f} V in {name.split('_')[0]} against {found['op_vcasn_v']:.4f} V "
                              f"in the unit bench, so the block benches do not share one operating point")


def run_budget(folder, header, netlist, iin):
    """Run the budget's block decks in folder at one input current and return every figure.

    Noise in uV rms over 1 kHz to 1 MHz, rejection and path transfers in dB (phases in
    degrees), ratio_spread as sigma/mean.
    """
    iin = _finite("iin", iin)
    if not 5e-6 * (1 - 1e-9) <= iin <= 200e-6 * (1 + 1e-9):
        raise BudgetError(f"iin must lie between 5 and 200 uA, got {iin:g} A")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise BudgetError(f"{path} is missing")
    found = {}
    readers = {"budget_unit": unit_budget, "budget_noise": noise_budget, "budget_supply": supply_budget}
    for bench in DECKS:
        print(f"budget: running {bench} at {iin * 1e6:g} uA", file=sys.stderr)
        text = run_deck(folder, bench, header, netlist, iin)
        try:
            found.update(readers[bench](text))
        except ValueError as error:
            raise BudgetError(f"{bench}: {error}") from None
    same_operating_point(found)
    return found


def spice_current(text):
    try:
        return measure.spice_number(text)
    except ValueError:
        raise BudgetError(f"cannot read {text!r} as a current") from None


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BudgetError(f"{name} is not set; run this through the sign-off tool's command bench")
    return value


def main():
    folder = environment("SIGNOFF_DIR")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    iin = spice_current(os.environ.get("SIGNOFF_IIN") or "100u")
    for name, value in run_budget(folder, header, netlist, iin).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError, ValueError) as error:
        sys.exit(f"budget: {error}")
