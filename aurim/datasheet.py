"""Datasheet curves and tables."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

from aurim import post, wrdata

CONFIG = pathlib.Path("signoff/aurim.toml")
CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_105")
TYPICAL = "tt_1v80_27"
SAMPLES = 30
RUNS = pathlib.Path("build/datasheet")
FIGURES = pathlib.Path("doc/datasheet")
LINEARITY = pathlib.Path("build/linearity")
SIGNOFF_RUN = pathlib.Path("build/signoff/aurim")
LAYOUT_PICTURE = pathlib.Path("doc/aurim_mirror_layout.png")
GENERATOR = "python3 -m aurim.datasheet (aurim/datasheet.py)"
JOBS = "2"
MAX_BYTES = 150_000
WIDTH_IN = 6.4
DPI = 100

LINEARITY_HEADER = ["iin_ua", "transistor_vout_v", "model_vout_v", "transistor_error_pct", "model_error_pct", "diff_pct"]
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured|not measured)\b(.*)$")
FIGURE_LINE = re.compile(r"^\s*(\w+) = (\S+)\s*$")
WHERE = re.compile(r"^\s*([^\s,]*)[\s,]*(.*?)\s*$", re.DOTALL)
SAMPLE_NOTE = re.compile(r"^sample \d+$")
DIRECTIONS = ("x", "y", "diagonal", "antidiagonal")
WAKE_LEVELS = (("5u", "_5ua", "5 uA"), ("100u", "", "100 uA"), ("200u", "_200ua", "200 uA"))
WAKE_CORNERS = ("ss_1v62_m40", "tt_1v80_27")
NETLISTS = {"extracted": "mirror array extracted", "schematic": "every block schematic"}
CORNER_COLOURS = {"tt_1v80_27": "black", "ss_1v62_m40": "tab:blue", "ff_1v98_105": "tab:red"}
MIXED_SAMPLES = 5
MIXED_SAMPLE_DRAWN = 1
MIXED_COLUMNS = ["time", "v(start)", "v(busy)", "v(done)", "v(cal)", "v(cmp)", "v(vout)", "v(xtop.load)",
                 *(f"v(ot{bit})" for bit in range(7))]
LANES = (("v(start)", "START"), ("v(busy)", "BUSY"), ("v(cal)", "CAL"), ("v(cmp)", "CMP"), ("v(done)", "DONE"))
TEMPERATURES = (-40, 0, 27, 70, 105)
MODEL_POINT_A = 100e-6
MODEL_FINISHED = "model: finished"

# signoff sims behind the curves, each into build/datasheet/NAME
# Give no --corner, so that each row runs at its own corners, the three sign-off corners here.
# With --corner, signoff would also judge transresistance_typical at ss and ff, where the untrimmed
# load makes it miss, and would run the mismatch samples at every corner.
SIMS = {
    "transfer": ["transfer"],
    "psrr": ["psrr"],
    "noise": ["noise"],
    "wake": ["wake"],
    "mirror_mc": ["mirror_mc", "--samples", str(SAMPLES)],
    "gradient": ["gradient"],
}

# signoff sims behind the calibrated mode's curves and tables
# cal_mixed runs its rows' own 5 samples at each of the three corners.
CAL_SIMS = {
    "cal_mixed": ["cal_mixed"],
    "cal_search": ["cal_search", "--samples", str(SAMPLES)],
    "trim": ["trim"],
    "cal_decision": ["cal_decision"],
    "temperature": ["model", "--at", "temp=" + ",".join(str(value) for value in TEMPERATURES)],
}

# The model bench runs two ngspice at a time itself, so its runs get one job, to keep three or fewer at once.
MODEL_JOBS = "1"
SIM_JOBS = {"temperature": MODEL_JOBS, "schematic_model": MODEL_JOBS}


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# Readers

def read_linearity(path):
    """Columns of a make linearity CSV as {name: array}, rows in rising current."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make linearity first, which writes {LINEARITY}/CORNER.csv for each corner")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    while lines and not any(field.strip() for field in lines[-1]):
        lines.pop()
    if not lines:
        raise DatasheetError(f"{path} is empty; run make linearity again")
    header = [field.strip() for field in lines[0]]
    if header != LINEARITY_HEADER:
        raise DatasheetError(f"{path}: the header reads {','.join(header)!r}, not {','.join(LINEARITY_HEADER)!r}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(LINEARITY_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header has {len(LINEARITY_HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a field that is not a number: {','.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} data rows; a curve needs at least 2")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: iin_ua does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(LINEARITY_HEADER)}


def figures(path):
    """Every `name = number` line of a log as {name: [values]}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
        found.setdefault(match[1], []).append(value)
    return found


def figure(path, name):
    """The one value printed as `name = number` in a log."""
    values = figures(path).get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"{path} prints {name} {len(values)} times, not once")
    return values[0]


def sample_ratios(folder, corner=TYPICAL, count=SAMPLES):
    """The mirror ratio of each mismatch sample, read from its run.log, in sample order."""
    ratios = []
    for sample in range(1, count + 1):
        log = pathlib.Path(folder) / "spec" / "mirror_mc" / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing, so sample {sample} of {count} did not run")
        text = log.read_text(errors="replace")
        if "operating point not reached" in text:
            raise DatasheetError(f"{log}: the operating point was not reached, so the ratio of sample {sample} is not a ratio")
        ratio = figure(log, "ratio")
        if not 0.0 < ratio < 1.0:
            raise DatasheetError(f"{log}: ratio = {ratio:g} is not a mirror ratio")
        ratios.append(ratio)
    return np.array(ratios)


def gradient_shifts(path):
    """Ratio shifts in % of a gradient command.log as {(direction, sign): pct}."""
    printed = figures(path)
    shifts = {}
    for direction in DIRECTIONS:
        for sign, word in (("+", "plus"), ("-", "minus")):
            values = printed.get(f"shift_{direction}_{word}_pct", [])
            if len(values) != 1:
                raise DatasheetError(f"{path} prints shift_{direction}_{word}_pct {len(values)} times, not once")
            shifts[(direction, sign)] = values[0]
    return shifts


def values_csv(path):
    """Rows of a signoff spec/values.csv as a list of (row, corner, note, value, unit)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.DictReader(handle))
    found = []
    for number, line in enumerate(lines, start=2):
        try:
            name, where, text, unit = line["row"], line["where"], line["value"], line["unit"]
        except KeyError:
            raise DatasheetError(f"{path}: the header lacks row, where, value or unit") from None
        if name is None or where is None or text is None:
            raise DatasheetError(f"{path}: line {number} is short")
        corner, note = split_where(where)
        try:
            value = float(text) if text.strip() else None
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {text!r} is not a number") from None
        found.append((name, corner.strip(), note.strip(), value, unit or ""))
    return found


def split_where(where):
    """A values.csv place as (corner, note), from 'tt_1v80_27, sigma/mean of 30 samples' or 'tt_1v80_27 sample 1'."""
    match = WHERE.match(where)
    return match[1], match[2]


def run_started(folder):
    marker = pathlib.Path(folder) / ".signoff"
    if not marker.is_file():
        raise DatasheetError(f"{folder} is not a signoff run folder (no .signoff marker)")
    return marker.stat().st_mtime


def mirror_netlist(folder):
    """'extracted' or 'schematic', from the mirror netlist that a signoff run used."""
    netlists = pathlib.Path(folder) / "netlists"
    extracted = netlists / "aurim_mirror.spice"
    schematic = netlists / "aurim_mirror.schematic.spice"
    if extracted.is_file() and "extracted" in extracted.read_text(errors="replace").split("\n", 1)[0]:
        return "extracted"
    if schematic.is_file():
        return "schematic"
    raise DatasheetError(f"{netlists} holds no aurim_mirror netlist, so the run's mirror is unknown")


def sample_figures(folder, bench, names, corner=TYPICAL, count=SAMPLES):
    """Figures that each mismatch sample of a deck bench printed in its run.log, as {name: array} in sample order."""
    found = {name: [] for name in names}
    for sample in range(1, count + 1):
        log = pathlib.Path(folder) / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing, so sample {sample} of {count} did not run")
        if "reported as failing" in log.read_text(errors="replace"):
            raise DatasheetError(f"{log}: the bench reports its figures as failing, so sample {sample} has none")
        for name in names:
            found[name].append(figure(log, name))
    return {name: np.array(values) for name, values in found.items()}


def trim_code(levels, half):
    """The two's complement code on the pins OT0 to OT6 at each point, OT6 the sign."""
    if len(levels) != 7:
        raise DatasheetError(f"a trim code has 7 pins, not {len(levels)}")
    high = [np.asarray(level) > half for level in levels]
    return sum(high[bit].astype(int) * 2 ** bit for bit in range(6)) - 64 * high[6].astype(int)


def model_point(folder, corner, temperature):
    """VOUT over IIN at 100 uA in kohm, from the chain's transistors and from the model, at one model bench point."""
    run = pathlib.Path(folder) / "spec" / "model" / f"{corner}_temp_{float(temperature):.1f}"
    log = run / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing, so the model bench did not run at {corner} and {temperature} C")
    if MODEL_FINISHED not in log.read_text(errors="replace"):
        raise DatasheetError(f"{log}: the model bench did not finish")

    # read the point's own supply and temperature from the header that signoff wrote
    header = (run / "header.spice").read_text(errors="replace") if (run / "header.spice").is_file() else ""
    supply = re.search(r"(?m)^\.param vdd=(\S+)\s*$", header)
    heat = re.search(r"(?m)^\.temp (\S+)\s*$", header)
    if not supply or not heat:
        raise DatasheetError(f"{run}/header.spice gives no .param vdd or .temp line")
    if abs(float(heat[1]) - temperature) > 1e-6:
        raise DatasheetError(f"{run}/header.spice runs at {heat[1]} C, not {temperature} C")

    # take the transistors' VOUT from the chain's own log, and check it against the bench's printed figure
    chain = run / "chain_100ua.log"
    iin, vout = figure(chain, "iin_a"), figure(chain, "vout_v")
    if abs(iin / MODEL_POINT_A - 1.0) > 1e-4:
        raise DatasheetError(f"{chain}: the chain ran at {iin * 1e6:g} uA, not {MODEL_POINT_A * 1e6:g} uA")
    printed = figure(log, "transistor_vout_v")
    if abs(printed / vout - 1.0) > 1e-5:
        raise DatasheetError(f"{run}: VOUT reads {vout:.6g} V in {chain.name} and {printed:.6g} V in command.log")
    return {"vdd": float(supply[1]), "transistor_kohm": vout / iin / 1e3,
            "model_kohm": figure(log, "model_vout_v") / MODEL_POINT_A / 1e3}


# Runs

def run_rows(text):
    """Row verdicts that signoff printed, as {row: [status]}."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if not match:
                raise DatasheetError(f"cannot read signoff's row line {line!r}")
            rows.setdefault(match[1], []).append(match[2])
    return rows


def simulate(name, arguments):
    """Run one signoff sim into build/datasheet/NAME and keep its command beside it."""
    folder = RUNS / name
    command = ["signoff", "sim", str(CONFIG), *arguments, "-j", SIM_JOBS.get(name, JOBS), "--out", str(folder)]
    say(" ".join(command))
    RUNS.mkdir(parents=True, exist_ok=True)
    log = RUNS / f"{name}.log"
    began = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)

    # Accept misses, which the table shows, but never a row that was not measured.
    rows = run_rows(result.stdout)
    unmeasured = sorted(row for row, statuses in rows.items() if "not measured" in statuses)
    missed = sorted(row for row, statuses in rows.items() if "missed" in statuses)
    if not rows:
        raise DatasheetError(f"{' '.join(command)} ended with status {result.returncode} and judged no row; see {log}")
    if unmeasured:
        raise DatasheetError(f"{' '.join(command)} could not measure {', '.join(unmeasured)}; see {log}")
    if result.returncode != 0 and not missed:
        raise DatasheetError(f"{' '.join(command)} ended with status {result.returncode}; see {log}")
    record = {"command": " ".join(command), "status": result.returncode, "missed": missed}
    (RUNS / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    note = f", rows missed: {', '.join(missed)}" if missed else ""
    say(f"{name}: {len(rows)} row{'s' if len(rows) != 1 else ''} in {time.monotonic() - began:.0f} s, status {result.returncode}{note}")
    return record


def recorded(name):
    """The command record and folder facts of an earlier run in build/datasheet."""
    path = RUNS / f"{name}.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run python3 -m aurim.datasheet without --draw-only first")
    record = json.loads(path.read_text())
    folder = RUNS / name
    record.update(folder=str(folder), started=utc(run_started(folder)), mirror=mirror_netlist(folder))
    return record


def check_corners(folder, bench, corners=CORNERS):
    for corner in corners:
        if not (pathlib.Path(folder) / "spec" / bench / corner).is_dir():
            raise DatasheetError(f"{folder} holds no {bench} run at {corner}")


# Drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    matplotlib.rcdefaults()
    matplotlib.rcParams.update({
        "font.family": "DejaVu Sans",
        "font.size": 8,
        "axes.titlesize": 8,
        "legend.fontsize": 7,
        "axes.grid": True,
        "grid.alpha": 0.3,
        "lines.linewidth": 1.2,
        "figure.dpi": DPI,
        "savefig.dpi": DPI,
    })
    import matplotlib.pyplot as plt

    return plt


def save(plt, fig, name, title):
    """Write a PNG that comes out the same byte for byte, with no date in it."""
    path = FIGURES / name
    FIGURES.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Title": title})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {MAX_BYTES}")
    say(f"wrote {path}: {size / 1000:.0f} kB")
    return path


def transfer_error_pct(iin, vout, copy):
    """VOUT's error against IIN times the load copy's value over 2.15, as aurim.post computes it."""
    reference = post.copy_load_ohm(copy) / post.RATIO
    return 100.0 * (vout / (iin * reference) - 1.0)


def draw_transfer(plt, folder):
    fig, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 2.8))
    for corner in CORNERS:
        run = pathlib.Path(folder) / "spec" / "transfer" / corner
        data = wrdata.read(run / "transfer.dat", ["iin", "vout", "copy"])
        error = transfer_error_pct(data["iin"], data["vout"], data["copy"])

        # check the reference against the post script's own figures, read at the same currents
        for level in (5, 10, 20):
            printed = figure(run / "post.log", f"vout_error_{level}ua_pct")
            vout = post.value_at(data["iin"], data["vout"], level * 1e-6)
            drawn = transfer_error_pct(level * 1e-6, vout, data["copy"])
            if abs(drawn - printed) > 0.01:
                raise DatasheetError(f"{run}: the error at {level} uA reads {drawn:.4f} % here and {printed:.4f} % in post.log")

        colour = CORNER_COLOURS[corner]
        left.plot(data["iin"] * 1e6, data["vout"] * 1e3, color=colour, label=corner)
        right.plot(data["iin"] * 1e6, error, color=colour, label=corner)
    for axis in (left, right):
        axis.axvspan(0, 5, color="0.9", lw=0)
        axis.axvspan(200, 230, color="0.9", lw=0)
        axis.set_xlim(0, 230)
        axis.set_xlabel("IIN (uA), grey outside 5 to 200 uA")
    left.set_ylabel("VOUT (mV)")
    right.set_ylabel("VOUT error (%)")
    right.set_ylim(-1.0, 1.0)
    left.legend(loc="upper left")
    left.set_title("VOUT against IIN")
    right.set_title("error against IIN x load copy / 2.15")
    return save(plt, fig, "transfer.png", "AURIM VOUT and its error against IIN")


def draw_psrr(plt, folder):
    fig, axis = plt.subplots(figsize=(WIDTH_IN * 0.7, 2.8))
    for corner in CORNERS:
        run = pathlib.Path(folder) / "spec" / "psrr" / corner
        data = wrdata.read(run / "psrr.dat", ["frequency", "vout_db"])
        frequency, rejection = data["frequency"].real, -data["vout_db"]

        # check the curve against the bench's own figure at 1 MHz
        printed = figure(run / "run.log", "psrr_1mhz_db")
        drawn = float(np.interp(6.0, np.log10(frequency), rejection))
        if abs(drawn - printed) > 0.1:
            raise DatasheetError(f"{run}: the rejection at 1 MHz reads {drawn:.2f} dB here and {printed:.2f} dB in run.log")
        axis.semilogx(frequency, rejection, color=CORNER_COLOURS[corner], label=corner)
    axis.plot([1e6], [40], marker="^", color="0.3", linestyle="none", label="limit, 40 dB at 1 MHz")
    axis.plot([1e8], [20], marker="^", color="0.6", linestyle="none", label="stretch, 20 dB at 100 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VDDA rejection at VOUT (dB)")
    axis.set_title("supply rejection at 100 uA")
    axis.legend(loc="upper right")
    return save(plt, fig, "psrr.png", "AURIM VDDA rejection against frequency")


def draw_noise(plt, folder):
    fig, axis = plt.subplots(figsize=(WIDTH_IN * 0.7, 2.8))
    for corner in CORNERS:
        run = pathlib.Path(folder) / "spec" / "noise" / corner
        data = wrdata.read(run / "noise.dat", ["frequency", "onoise_spectrum"])
        frequency, density = data["frequency"].real, data["onoise_spectrum"].real

        # check the curve against the bench's own integral from 1 kHz to 1 MHz
        printed = figure(run / "run.log", "vout_noise_uvrms")
        inside = (frequency >= 1e3) & (frequency <= 1e6)
        drawn = 1e6 * math.sqrt(float(np.trapezoid(density[inside] ** 2, frequency[inside])))
        if abs(drawn / printed - 1.0) > 0.05:
            raise DatasheetError(f"{run}: the density integrates to {drawn:.2f} uV here and {printed:.2f} uV in run.log")
        axis.loglog(frequency, density * 1e9, color=CORNER_COLOURS[corner], label=f"{corner}, {printed:.1f} uV rms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise density (nV/rtHz)")
    axis.set_yticks([30, 50, 100, 200, 300], ["30", "50", "100", "200", "300"])
    axis.minorticks_off()
    axis.set_title("output noise at 100 uA, 1 kHz to 1 MHz")
    axis.legend(loc="upper right")
    return save(plt, fig, "noise.png", "AURIM output noise density")


def draw_wake(plt, folder):
    fig, panels = plt.subplots(1, len(WAKE_CORNERS), figsize=(WIDTH_IN, 2.8), sharey=True)
    colours = {"5u": "tab:purple", "100u": "black", "200u": "tab:orange"}
    for axis, corner in zip(panels, WAKE_CORNERS):
        run = pathlib.Path(folder) / "spec" / "wake" / corner
        for level, tag, label in WAKE_LEVELS:
            data = wrdata.read(run / f"wake_{level}.dat", ["time", "pd", "vout"])
            edge = post.falling_edge(data["time"], data["pd"])
            after = data["time"] > edge
            time_us = (data["time"][after] - edge) * 1e6
            final = float(data["vout"][-1])
            share = 100.0 * data["vout"][after] / final
            settle = figure(run / "post.log", f"settle{tag}_us")
            axis.semilogx(time_us, share, color=colours[level], label=f"{label} ({final * 1e3:.1f} mV)")
            axis.plot([settle], [float(np.interp(settle, time_us, share))], marker="o", color=colours[level], markersize=4)
        axis.axhspan(99, 101, color="0.8", lw=0)
        axis.set_xlim(0.01, 16)
        axis.set_ylim(0, 120)
        axis.set_xlabel("time after PD falls (us)")
        axis.set_title(f"{corner}, dot: settled to 1 %")
    panels[0].set_ylabel("VOUT (% of final)")
    panels[0].legend(loc="upper left")
    return save(plt, fig, "wake.png", "AURIM wake from power-down")


def draw_mismatch(plt, folder):
    ratios = sample_ratios(folder)
    mean, sigma = float(np.mean(ratios)), float(np.std(ratios, ddof=1))

    # check the spread against signoff's own figure
    judged = [value for row, corner, _, value, _ in values_csv(pathlib.Path(folder) / "spec" / "values.csv")
              if row == "ratio_mismatch" and corner == TYPICAL]
    if len(judged) != 1 or judged[0] is None:
        raise DatasheetError(f"{folder}/spec/values.csv gives ratio_mismatch at {TYPICAL} {len(judged)} times, not once")
    if abs(sigma / mean / judged[0] - 1.0) > 0.01:
        raise DatasheetError(f"{folder}: sigma/mean reads {sigma / mean:.6f} here and {judged[0]:.6f} in values.csv")

    fig, (strip, histogram) = plt.subplots(1, 2, figsize=(WIDTH_IN, 2.6), sharey=True,
                                           gridspec_kw={"width_ratios": [3, 1]})
    samples = np.arange(1, len(ratios) + 1)
    strip.plot(samples, ratios, marker="o", linestyle="none", color="black", markersize=4)
    strip.axhline(mean, color="tab:blue")
    strip.axhspan(mean - sigma, mean + sigma, color="tab:blue", alpha=0.15, lw=0)
    strip.set_xlabel("mismatch sample")
    strip.set_ylabel("mirror ratio, OUT / SENSE")
    strip.set_title(f"{len(ratios)} samples at {TYPICAL}, 100 uA: mean {mean:.5f} (line), "
                    f"sigma/mean {100 * sigma / mean:.3f} % (band)")
    histogram.hist(ratios, bins=10, orientation="horizontal", color="0.5")
    histogram.set_xlabel("samples")
    histogram.xaxis.get_major_locator().set_params(integer=True)
    return save(plt, fig, "mismatch.png", "AURIM mirror ratio over mismatch samples")


def draw_gradient(plt, folder):
    fig, axis = plt.subplots(figsize=(WIDTH_IN, 2.8))
    cases = [(direction, sign) for direction in DIRECTIONS for sign in "+-"]
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        shifts = gradient_shifts(pathlib.Path(folder) / "spec" / "gradient" / corner / "command.log")
        places = np.arange(len(cases)) + (index - (len(CORNERS) - 1) / 2) * width
        axis.bar(places, [shifts[case] for case in cases], width, color=CORNER_COLOURS[corner], label=corner)
    axis.axhline(0.1, color="0.4", linestyle="--", label="limit +-0.1 %")
    axis.axhline(-0.1, color="0.4", linestyle="--")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xticks(np.arange(len(cases)), [f"{direction} {sign}" for direction, sign in cases], rotation=20, ha="right")
    axis.set_ylabel("ratio shift (%)")
    axis.set_ylim(-0.16, 0.12)
    axis.set_title("ratio shift under 1 mV of threshold per unit pitch, by direction and sign")
    axis.legend(loc="lower center", ncol=4)
    return save(plt, fig, "gradient.png", "AURIM ratio shift under a threshold gradient")


def draw_linearity(plt, folder=LINEARITY):
    curves = {corner: read_linearity(pathlib.Path(folder) / f"{corner}.csv") for corner in CORNERS}
    fig, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 2.8))
    for corner, data in curves.items():
        colour = CORNER_COLOURS[corner]
        left.plot(data["iin_ua"], data["transistor_error_pct"], color=colour, label=f"{corner} transistors")
        left.plot(data["iin_ua"], data["model_error_pct"], color=colour, linestyle="--", label=f"{corner} model")
        right.plot(data["iin_ua"], data["diff_pct"], color=colour, marker=".", label=corner)
    for axis in (left, right):
        axis.set_xlabel("IIN (uA)")
    left.set_ylabel("VOUT error (%)")
    left.set_title("error against IIN x own load / 2.15")
    left.legend(loc="best", fontsize=6)
    right.set_ylabel("model minus transistors (%)")
    right.set_title("disagreement")
    return save(plt, fig, "linearity.png", "AURIM model against the transistors")


def draw_search(plt, folder):
    run = pathlib.Path(folder) / "spec" / "cal_mixed" / f"{TYPICAL}_sample_{MIXED_SAMPLE_DRAWN}"
    if "reported as failing" in (run / "run.log").read_text(errors="replace"):
        raise DatasheetError(f"{run}/run.log reports the search as failing, so it is not drawn")
    data = wrdata.read(run / "cal_mixed.dat", MIXED_COLUMNS)
    time, time_us = data["time"], data["time"] * 1e6
    half = float(np.max(data["v(start)"])) / 2
    code = trim_code([data[f"v(ot{bit})"] for bit in range(7)], half)
    start = post.crossing_after(time, data["v(start)"], half, 0.0, True)
    done = post.crossing_after(time, data["v(done)"], half, 0.0, True)
    if start is None or done is None:
        raise DatasheetError(f"{run}: START or DONE never rises in cal_mixed.dat")
    calibrating = time_us[data["v(cal)"] > half]
    if not calibrating.size:
        raise DatasheetError(f"{run}: CAL never rises in cal_mixed.dat")
    cal_rise, cal_fall = float(calibrating[0]), float(calibrating[-1])

    # check the code and the search time against the bench's own figures
    printed_code = figure(run / "run.log", "cal_code")
    if code[-1] != printed_code:
        raise DatasheetError(f"{run}: the code ends at {code[-1]} here and at {printed_code:g} in run.log")
    printed_time = figure(run / "run.log", "search_time_us")
    if abs((done - start) * 1e6 - printed_time) > 0.01:
        raise DatasheetError(f"{run}: START to DONE reads {(done - start) * 1e6:.3f} us here and {printed_time:.3f} us in run.log")

    fig, (lanes, codes, output, offset) = plt.subplots(4, 1, figsize=(WIDTH_IN, 6.2), sharex=True,
                                                       gridspec_kw={"height_ratios": [2.2, 1.5, 1.2, 1.3]})

    # logic lanes
    for index, (name, label) in enumerate(LANES):
        base = len(LANES) - 1 - index
        lanes.plot(time_us, base + 0.7 * (data[name] > half), color="black", linewidth=1.0)
    lanes.set_yticks([len(LANES) - 1 - index + 0.35 for index in range(len(LANES))], [label for _, label in LANES])
    lanes.set_ylim(-0.3, len(LANES))
    lanes.grid(False)
    lanes.set_title(f"cal_mixed sample {MIXED_SAMPLE_DRAWN} at {TYPICAL}, 10 uA, 2 MHz clock: "
                    f"START to DONE {printed_time:.2f} us, CAL high {cal_fall - cal_rise:.1f} us")

    # trim code, each trial labelled
    codes.plot(time_us, code, color="tab:blue")
    changes = np.flatnonzero(np.diff(code)) + 1
    edges = [0, *changes, len(code) - 1]
    for begin, end in zip(edges[:-1], edges[1:]):
        if time_us[end] - time_us[begin] > 2.5:
            codes.annotate(f"{code[begin]}", (time_us[begin], code[begin]), textcoords="offset points",
                           xytext=(2, 3), fontsize=6)
    codes.set_ylabel("code on OT")
    codes.set_ylim(-70, 70)
    codes.set_yticks([-64, -32, 0, 32, 63])
    codes.text(0.99, 0.06, "shaded while CAL is high, dashed where START and DONE rise", transform=codes.transAxes,
               ha="right", fontsize=6)

    # VOUT and LOAD, whole swing and offset
    output.plot(time_us, data["v(vout)"], color="black", label="VOUT")
    output.plot(time_us, data["v(xtop.load)"], color="tab:orange", label="LOAD")
    output.set_ylabel("VOUT, LOAD (V)")
    output.set_ylim(-0.1, 2.0)
    output.legend(loc="upper right")
    difference = 1000 * (data["v(vout)"] - data["v(xtop.load)"])
    untrimmed = float(difference[np.searchsorted(time_us, start * 1e6) - 1])
    limit = max(2.0, 1.3 * abs(untrimmed))
    offset.plot(time_us, difference, color="black")
    offset.axhline(0, color="0.4", linewidth=0.6)
    offset.set_ylim(-limit, limit)
    offset.set_ylabel("VOUT - LOAD (mV)")
    offset.set_xlabel("time (us); PD falls at 0.5 us, VOUT - LOAD leaves the axis while CAL is high")
    offset.annotate(f"{untrimmed:.2f} mV", (start * 1e6, untrimmed), textcoords="offset points", xytext=(-3, 4),
                    fontsize=6, ha="right", va="bottom")
    offset.annotate(f"{float(difference[-1]):.3f} mV", (time_us[-1], float(difference[-1])), textcoords="offset points",
                    xytext=(-2, 4), fontsize=6, ha="right")

    # CAL, START and DONE on every panel
    for axis in (lanes, codes, output, offset):
        axis.axvspan(cal_rise, cal_fall, color="tab:blue", alpha=0.08, lw=0)
        axis.axvline(start * 1e6, color="tab:green", linestyle="--", linewidth=0.8)
        axis.axvline(done * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_xlim(0, float(time_us[-1]))
    return save(plt, fig, "search_timing.png", "AURIM offset search with its logic on the transistors")


def draw_residual(plt, folder, count=SAMPLES):
    found = sample_figures(folder, "cal_search", ["offset_untrimmed_mv", "residual_offset_mv"], count=count)
    untrimmed, residual = found["offset_untrimmed_mv"], found["residual_offset_mv"]
    sigma_before, sigma_after = float(np.std(untrimmed, ddof=1)), float(np.std(residual, ddof=1))

    # check the residual's spread against signoff's own figure
    judged = [value for row, corner, _, value, _ in values_csv(pathlib.Path(folder) / "spec" / "values.csv")
              if row == "offset_residual" and corner == TYPICAL]
    if len(judged) != 1 or judged[0] is None:
        raise DatasheetError(f"{folder}/spec/values.csv gives offset_residual at {TYPICAL} {len(judged)} times, not once")
    if abs(sigma_after / judged[0] - 1.0) > 0.01:
        raise DatasheetError(f"{folder}: the residual's sigma reads {sigma_after:.4f} mV here and {judged[0]:.4f} mV in values.csv")

    fig, (before, after) = plt.subplots(1, 2, figsize=(WIDTH_IN, 2.8), gridspec_kw={"width_ratios": [3, 2]})
    order = np.argsort(untrimmed)
    rank = np.arange(1, len(untrimmed) + 1)
    before.plot(rank, untrimmed[order], marker="o", linestyle="none", color="0.55", markersize=4,
                label=f"untrimmed, sigma {sigma_before:.2f} mV")
    before.plot(rank, residual[order], marker="o", linestyle="none", color="black", markersize=4,
                label=f"after the search, sigma {sigma_after:.3f} mV")
    before.set_xlabel("mismatch sample, in order of untrimmed offset")
    before.set_ylabel("buffer offset at 10 uA (mV)")
    before.set_title(f"cal_search, {len(untrimmed)} samples at {TYPICAL}")
    before.legend(loc="upper left")
    # Widen the bins to the data, so that no sample falls outside the histogram.
    low = min(-0.2, math.floor(float(residual.min()) / 0.02) * 0.02)
    high = max(0.2, math.ceil(float(residual.max()) / 0.02) * 0.02)
    after.hist(residual, bins=np.arange(low, high + 0.01, 0.02), color="0.5")
    after.axvline(float(np.mean(residual)), color="tab:blue", label=f"mean {np.mean(residual):.3f} mV")
    after.set_xlabel("offset after the search (mV)")
    after.set_ylabel("samples")
    after.yaxis.get_major_locator().set_params(integer=True)
    after.set_title("after the search")
    after.legend(loc="upper left")
    return save(plt, fig, "search_residual.png", "AURIM buffer offset before and after the offset search")


# Generated records

RUNS_INTRO = """\
..
   Generated by {generator} from the runs under build/datasheet and build/linearity.
   Run make datasheet to write it again; do not edit it by hand.

Each figure comes from the run below. "Mirror array extracted" means that the ratio mirror array
was simulated from its extraction and every other block from its schematic, which is the
sign-off's default since the array is drawn. Run times are UTC.
"""


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *rows]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines


def write_runs(entries, layout):
    rows = []
    for entry in entries:
        rows.append([f"``{entry['file']}``", entry["shows"], f"``{entry['command']}``", f"``{entry['folder']}``",
                     entry["started"], NETLISTS.get(entry["mirror"], entry["mirror"])])
    layout_started = utc(layout.stat().st_mtime)
    rows.append([f"``{layout}``", "the drawn mirror array",
                 "``make layout`` (layout/aurim_mirror.py, then layout/render.py)", "``build/gds/aurim_mirror.gds``",
                 layout_started, "drawn layout"])
    write_run_table(FIGURES / "runs.rst", RUNS_INTRO, "Figure", rows, entries)


def write_run_table(path, intro, first, rows, entries):
    """The table of runs behind a set of figures, then the rows that those runs missed."""
    lines = [intro.format(generator=GENERATOR)]
    lines += list_table([first, "Shows", "Command", "Run folder", "Run started", "Netlist"], rows)
    missed = [f"- ``{entry['folder']}``: {', '.join(entry['missed'])}" for entry in entries if entry.get("missed")]
    lines += ["", "Rows that a run above missed:", ""] + (missed or ["- none"])
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


CALIBRATION_INTRO = """\
..
   Generated by {generator} from the runs under build/datasheet.
   Run make datasheet to write it again; do not edit it by hand.

Each figure comes from the run named in its Run column, with the {netlist}. The last table of this
section gives each run's command and folder. The cal_mixed figures are the worst of its {mixed} fixed-seed samples at each corner,
and the cal_search figures are the sigma of its {samples} fixed-seed samples at {typical}.
"""

# label, bench, figure, log, unit, decimals, the row that judges it
CALIBRATION_ROWS = [
    ("Trim step, smallest (CAL low, 100 uA)", "trim", "trim_step_min", "command.log", "mV", 3, "trim_step_min"),
    ("Trim step, largest", "trim", "trim_step_max", "command.log", "mV", 3, "trim_step_max"),
    ("Trim range, the smaller of its two ends", "trim", "trim_range", "command.log", "mV", 2, "trim_range"),
    ("CMP decision at 0.1 mV, from 0.1 mV on the other side, worse sign", "cal_decision", "decision_time_us",
     "post.log", "us", 2, "cal_decision_time"),
    ("VOUT within 1 % after CAL falls, 100 uA", "cal_decision", "exit_settle_us", "post.log", "us", 2,
     "cal_exit_settling"),
    ("VOUT within 1 % after CAL falls, 5 uA", "cal_decision", "exit_settle_5ua_us", "post.log", "us", 2, None),
    ("Residual offset after the logic's search, 10 uA, largest", "cal_mixed", "residual_magnitude_mv", "run.log",
     "mV", 3, "cal_residual_max"),
    ("START to DONE, longest", "cal_mixed", "search_time_us", "run.log", "us", 2, "cal_time"),
    ("CAL high, longest", "cal_mixed", "cal_high_us", "post.log", "us", 2, None),
]

# label, figure, unit, decimals, the row that judges its sigma
SEARCH_ROWS = [
    ("Buffer offset before the search, 10 uA, sigma", "offset_untrimmed_mv", "mV", 2, None),
    ("Residual offset after the search, 10 uA, sigma", "residual_offset_mv", "mV", 3, "offset_residual"),
    ("Calibrated chain error at 100 uA, sigma", "chain_cal_error_pct", "%", 3, "chain_cal_sigma"),
    ("Calibrated chain error at 10 uA, sigma", "chain_cal_error_10ua_pct", "%", 2, "chain_cal_sigma_10ua"),
]


def judged_values(folder, row, corner):
    """Every value of a row at a corner in a run's values.csv, as {note: value}."""
    return {note: value for name, where, note, value, _ in values_csv(pathlib.Path(folder) / "spec" / "values.csv")
            if name == row and where == corner and value is not None}


def agrees(value, judged, tolerance=1e-4):
    return abs(value - judged) <= tolerance * max(abs(judged), 1e-3)


def mixed_values(folder, name, log, corner, count=MIXED_SAMPLES):
    """A figure of each cal_mixed sample at a corner as {sample: value}, and the samples that the bench reports as failing."""
    values, failing = {}, []
    for sample in range(1, count + 1):
        run = pathlib.Path(folder) / "spec" / "cal_mixed" / f"{corner}_sample_{sample}"
        if not (run / "run.log").is_file():
            raise DatasheetError(f"{run}/run.log is missing, so sample {sample} of {count} did not run")
        if "reported as failing" in (run / "run.log").read_text(errors="replace"):
            failing.append(sample)
            continue
        values[sample] = figure(run / log, name)
    return values, failing


def calibration_cell(runs, bench, name, log, corner, unit, decimals, judged_by):
    """One corner's cell, checked against the value that signoff judged, the worst sample for cal_mixed."""
    folder = runs[bench]["folder"]
    judged = judged_values(folder, judged_by, corner) if judged_by else {}
    if bench == "cal_mixed":
        values, failing = mixed_values(folder, name, log, corner)
        named = " and ".join([", ".join(map(str, failing[:-1])), str(failing[-1])] if len(failing) > 1 else map(str, failing))
        note = f", sample{'s' if len(failing) > 1 else ''} {named} reported as failing" if failing else ""
        if not values:
            return f"not measured{note}"
        value = max(values.values())
        samples = [judged.get(f"sample {sample}") for sample in values]
        reference = max(samples) if None not in samples else None
    else:
        value, note = figure(pathlib.Path(folder) / "spec" / bench / corner / log, name), ""
        reference = judged.get("") if len(judged) == 1 else None
    if judged_by and (reference is None or not agrees(value, reference)):
        raise DatasheetError(f"{folder}: {name} at {corner} reads {value:g} here, and {judged_by} in values.csv "
                             f"gives {reference}")
    return f"{value:.{decimals}f} {unit}{note}"


def write_calibration(runs):
    rows = []
    for label, bench, name, log, unit, decimals, judged_by in CALIBRATION_ROWS:
        rows.append([label, bench, *(calibration_cell(runs, bench, name, log, corner, unit, decimals, judged_by)
                                     for corner in CORNERS)])

    search = sample_figures(runs["cal_search"]["folder"], "cal_search", [name for _, name, *_ in SEARCH_ROWS])
    for label, name, unit, decimals, judged_by in SEARCH_ROWS:
        sigma = float(np.std(search[name], ddof=1))
        if judged_by:
            judged = list(judged_values(runs["cal_search"]["folder"], judged_by, TYPICAL).values())
            if len(judged) != 1 or abs(sigma / judged[0] - 1.0) > 0.01:
                raise DatasheetError(f"{runs['cal_search']['folder']}: the sigma of {name} reads {sigma:g} here and "
                                     f"{judged} for {judged_by} in values.csv")
        rows.append([label, "cal_search", f"{sigma:.{decimals}f} {unit}", "", ""])

    netlists = sorted({NETLISTS.get(runs[bench]["mirror"], runs[bench]["mirror"]) for _, bench, *_ in CALIBRATION_ROWS}
                      | {NETLISTS.get(runs["cal_search"]["mirror"], runs["cal_search"]["mirror"])})
    lines = [CALIBRATION_INTRO.format(generator=GENERATOR, netlist=" or ".join(netlists), mixed=MIXED_SAMPLES,
                                      samples=SAMPLES, typical=TYPICAL)]
    lines += list_table(["Figure", "Run", *CORNERS], rows)
    path = FIGURES / "calibration.rst"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}: {len(rows)} figures")
    return path


TEMPERATURE_INTRO = """\
..
   Generated by {generator} from the model bench's run in {folder}.
   Run make datasheet to write it again; do not edit it by hand.

VOUT over IIN at 100 uA in kohm, with CAL low and OT at code 0, from ``{command}`` (run started
{started}, {netlist}). Each pair of columns keeps the process, supply, resistor and capacitor models of
{corners} and moves only the temperature. The transistor figure is the whole chain's, with the change
from 27 C at the same process in parentheses, and the model figure is the model's VOUT from its block
benches. The model bench's chain takes IIN from an ideal source rather than through the sense device.
"""


def temperature_rows(folder):
    """Each temperature's row of cells and each process's change over the range, from the model bench's points."""
    points = {(corner, temperature): model_point(folder, corner, temperature)
              for corner in CORNERS for temperature in TEMPERATURES}
    rows, spans = [], {}
    for temperature in TEMPERATURES:
        cells = [f"{temperature}"]
        for corner in CORNERS:
            point, reference = points[(corner, temperature)], points[(corner, 27)]
            change = 100 * (point["transistor_kohm"] / reference["transistor_kohm"] - 1.0)
            cells += [f"{point['transistor_kohm']:.4f} ({change:+.2f} %)", f"{point['model_kohm']:.4f}"]
            spans.setdefault(corner, []).append(change)
        rows.append(cells)
    supplies = {corner: points[(corner, 27)]["vdd"] for corner in CORNERS}
    for corner in CORNERS:
        if any(points[(corner, temperature)]["vdd"] != supplies[corner] for temperature in TEMPERATURES):
            raise DatasheetError(f"{folder}: the points at {corner} do not share one supply")
    return rows, supplies, {corner: (min(changes), max(changes)) for corner, changes in spans.items()}


def write_temperature(record):
    rows, supplies, spans = temperature_rows(record["folder"])
    header = ["Temperature (C)"]
    for corner in CORNERS:
        process = corner.split("_")[0]
        header += [f"{process} at {supplies[corner]:.2f} V, transistors", f"{process} at {supplies[corner]:.2f} V, model"]
    lines = [TEMPERATURE_INTRO.format(generator=GENERATOR, folder=record["folder"], command=record["command"],
                                      started=record["started"], netlist=NETLISTS.get(record["mirror"], record["mirror"]),
                                      corners=f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}")]
    lines += list_table(header, rows)
    path = FIGURES / "temperature.rst"
    path.write_text("\n".join(lines) + "\n")
    for corner, (low, high) in spans.items():
        say(f"{corner}: VOUT/IIN moves {low:+.2f} to {high:+.2f} % from its value at 27 C over {TEMPERATURES[0]} to {TEMPERATURES[-1]} C")
    say(f"wrote {path}")
    return path


CALIBRATION_RUNS_INTRO = """\
..
   Generated by {generator} from the runs under build/datasheet.
   Run make datasheet to write it again; do not edit it by hand.
"""


def write_calibration_runs(entries):
    rows = [[", ".join(f"``{path}``" for path in entry["files"]), entry["shows"], f"``{entry['command']}``",
             f"``{entry['folder']}``", entry["started"], NETLISTS.get(entry["mirror"], entry["mirror"])]
            for entry in entries]
    write_run_table(FIGURES / "calibration_runs.rst", CALIBRATION_RUNS_INTRO, "Figure or table", rows, entries)


def calibrated_mode(plt, runs):
    """Draw the calibrated mode's curves and write its tables from the runs of CAL_SIMS."""
    check_corners(runs["cal_mixed"]["folder"], "cal_mixed", [f"{corner}_sample_{MIXED_SAMPLES}" for corner in CORNERS])
    check_corners(runs["cal_search"]["folder"], "cal_search", [f"{TYPICAL}_sample_{SAMPLES}"])
    check_corners(runs["trim"]["folder"], "trim")
    check_corners(runs["cal_decision"]["folder"], "cal_decision")

    # Every run must have simulated the same array.
    arrays = {name: (pathlib.Path(record["folder"]) / "netlists" / "aurim_mirror.spice") for name, record in runs.items()}
    texts = {name: path.read_text() if path.is_file() else None for name, path in arrays.items()}
    if len(set(texts.values())) != 1 or None in texts.values():
        raise DatasheetError(f"the calibrated mode's runs did not simulate one and the same mirror netlist ({', '.join(map(str, arrays.values()))})")

    search = draw_search(plt, runs["cal_mixed"]["folder"])
    residual = draw_residual(plt, runs["cal_search"]["folder"])
    table = write_calibration(runs)
    temperature = write_temperature(runs["temperature"])
    entries = [
        {**runs["cal_mixed"], "files": [search, table],
         "shows": f"the search's ports and VOUT in sample {MIXED_SAMPLE_DRAWN} at {TYPICAL}, and the residual and search time "
                  f"of {MIXED_SAMPLES} samples at the three corners"},
        {**runs["cal_search"], "files": [residual, table],
         "shows": f"the offset before and after the search and the calibrated chain's spread, {SAMPLES} samples at {TYPICAL}"},
        {**runs["trim"], "files": [table], "shows": "the trim's step and range at the three corners"},
        {**runs["cal_decision"], "files": [table], "shows": "CMP's decision time and VOUT's settling after CAL falls"},
        {**runs["temperature"], "files": [temperature],
         "shows": f"VOUT over IIN at 100 uA from {TEMPERATURES[0]} to {TEMPERATURES[-1]} C at the three processes"},
    ]
    write_calibration_runs(entries)


def load_config(path=CONFIG):
    """Corners, rows and benches of the sign-off configuration, the included files' rows first."""
    path = pathlib.Path(path)
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    parts = [tomllib.loads(pathlib.Path(name).read_text()) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(config)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    benches = [bench["name"] for part in parts for bench in part.get("bench", [])]
    typical = next((corner["name"] for part in parts for corner in part.get("corner", []) if corner.get("process") == "tt"), None)
    return {"corners": corners, "rows": rows, "benches": benches, "typical": typical}


def judged_corners(row, config):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [config["typical"]]
    return list(config["corners"])


def row_benches(config):
    """Benches that feed a row, in the configuration's order, and rows whose bench does not exist yet."""
    wanted = {row["figure"].split(".")[0] for row in config["rows"]}
    benches = [bench for bench in config["benches"] if bench in wanted]
    orphans = [row["name"] for row in config["rows"] if row["figure"].split(".")[0] not in config["benches"]]
    return benches, orphans


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "none, reported"
    if "statistic" in row:
        text = f"{row['statistic']}: {text}"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """The value that the row's limits judge hardest."""
    if len(values) == 1:
        return values[0]
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return max(values, key=abs)


def cell(row, found, corner):
    values = [value for _, where, _, value, _ in found if where == corner and value is not None]
    if not values:
        return "not measured"
    unit = f" {row['unit']}" if row.get("unit") else ""
    note = f" (worst of {len(values)})" if len(values) > 1 else ""
    return f"{worst(row, values):.5g}{unit}{note}"


def stale_inputs(report):
    """Files whose content differs from what a signoff run's report.json hashed, the GDS left out.

    make layout writes the time into the GDS, so its hash changes on every run; same_extraction
    compares the array by its extracted netlist instead.
    """
    changed = []
    for name, digest in sorted(json.loads(pathlib.Path(report).read_text()).get("inputs", {}).items()):
        path = pathlib.Path(name)
        if path.suffix == ".gds":
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def signoff_report(folder=SIGNOFF_RUN):
    """The values, verdict and time of a signoff run of the whole configuration."""
    folder = pathlib.Path(folder)
    report, values = folder / "report.json", folder / "spec" / "values.csv"
    if not report.is_file() or not values.is_file():
        raise DatasheetError(f"{folder} holds no signoff run report; run make signoff (signoff run {CONFIG}) first")
    changed = stale_inputs(report)
    if changed:
        raise DatasheetError(f"{report} was made from other files than these ({', '.join(changed)}); run make signoff again")
    data = json.loads(report.read_text())
    return {"values": values_csv(values), "verdict": data.get("verdict", "unknown"), "checks": data.get("checks", {}),
            "started": utc(run_started(folder)), "ended": utc(report.stat().st_mtime), "mirror": mirror_netlist(folder)}


def same_extraction(signoff_folder, run_folder):
    """Fail unless a signoff run extracted the same mirror netlist as a run of this datasheet."""
    theirs = pathlib.Path(signoff_folder) / "netlists" / "aurim_mirror.spice"
    mine = pathlib.Path(run_folder) / "netlists" / "aurim_mirror.spice"
    for path in (theirs, mine):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing, so the extracted arrays cannot be compared")
    if theirs.read_text() != mine.read_text():
        raise DatasheetError(f"{theirs} differs from {mine}, so the array changed since the sign-off run; run make signoff again")


TABLE_INTRO = """\
..
   Generated by {generator} from {report} and {schematic}.
   Run make datasheet to write it again; do not edit it by hand.

The extracted figures come from ``signoff run {config}``, the run in ``{signoff_folder}`` that started
{signoff_started} and ended {signoff_ended} with the verdict {verdict}; its mirror array was {signoff_mirror}
and every other block simulated from its schematic. The schematic figures come from {schematic_runs},
where every block is its schematic and the mirror carries no wire capacitance. Each row appears at the corners
that the sign-off judges it at; where a bench prints several values at one corner, the cell gives the
one that the limits judge hardest. A row that a run did not measure says so.
"""


def write_table(config, signoff, schematics):
    """Every row at every judged corner, the extracted run's figure beside the schematic runs'."""
    extracted_values = signoff["values"]
    schematic_values = [entry for schematic in schematics
                        for entry in values_csv(pathlib.Path(schematic["folder"]) / "spec" / "values.csv")]
    known = {row["name"] for row in config["rows"]}
    for name, *_ in extracted_values + schematic_values:
        if name not in known:
            raise DatasheetError(f"row {name} of a values.csv is not a row of {CONFIG}")

    rows = []
    for row in config["rows"]:
        mine = [entry for entry in extracted_values if entry[0] == row["name"]]
        theirs = [entry for entry in schematic_values if entry[0] == row["name"]]
        for corner in judged_corners(row, config):
            notes = {note for _, where, note, _, _ in mine + theirs
                     if where == corner and note and not SAMPLE_NOTE.match(note)}
            where = f"{corner}, {', '.join(sorted(notes))}" if notes else corner
            rows.append([row["name"], limit_text(row), where, cell(row, mine, corner), cell(row, theirs, corner)])

    schematic_runs = " and ".join(f"``{schematic['command']}``, the run in ``{schematic['folder']}`` that started "
                                  f"{schematic['started']}" for schematic in schematics)
    lines = [TABLE_INTRO.format(
        generator=GENERATOR, report=SIGNOFF_RUN / "spec" / "values.csv",
        schematic=" and ".join(f"{schematic['folder']}/spec/values.csv" for schematic in schematics),
        config=CONFIG, signoff_folder=SIGNOFF_RUN, signoff_started=signoff["started"], signoff_ended=signoff["ended"],
        verdict=signoff["verdict"], signoff_mirror=signoff["mirror"], schematic_runs=schematic_runs)]
    lines += list_table(["Row", "Limit", "Corner", "Extracted", "Schematic"], rows)

    # misses of the sign-off run
    spec = signoff["checks"].get("spec", {})
    misses = [f"- {item['name']}: {item['text']}" + (f" (open: {item['pending']})" if item.get("pending") else "")
              for item in spec.get("items", []) if item.get("status") != "pass"]
    misses += [f"- {note.removeprefix('stretch row ').replace(' on the schematic', '')} (stretch)"
               for note in spec.get("notes", []) if note.startswith("stretch row") and ", missed" in note]
    lines += ["", f"Rows that the sign-off run failed, left open or missed as stretch targets ({SIGNOFF_RUN}/report.json):", ""]
    lines += misses or ["- none"]

    # planted faults of the sign-off run
    faults = signoff["checks"].get("faults", {}).get("items", [])
    lines += ["", f"Planted faults in the same sign-off run ({SIGNOFF_RUN}/report.json):", ""]
    lines += list_table(["Fault", "Status", "What the run says"],
                        [[item["name"], item["status"], item["text"]] for item in faults]) if faults else ["- none listed"]
    path = FIGURES / "table.rst"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}: {len(rows)} row and corner pairs")


# Main

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aurim.datasheet", description="Draws the datasheet's curves and tables.")
    parser.add_argument("--draw-only", action="store_true", help="draw from the runs already in build/datasheet")
    parser.add_argument("--calibrated-only", action="store_true",
                        help="run and draw only the calibrated mode's curves and tables, which need no sign-off report")
    options = parser.parse_args(argv)
    began = time.monotonic()

    if options.calibrated_only:
        if not options.draw_only:
            for name, arguments in CAL_SIMS.items():
                simulate(name, arguments)
        calibrated_mode(pyplot(), {name: recorded(name) for name in CAL_SIMS})
        say(f"done in {time.monotonic() - began:.0f} s")
        return

    # fail early on inputs that no run here makes, except the linearity files
    config = load_config()
    signoff = signoff_report()
    if not LAYOUT_PICTURE.is_file():
        raise DatasheetError(f"{LAYOUT_PICTURE} is missing; run make layout")
    say(f"sign-off report of {signoff['started']} read, verdict {signoff['verdict']}, mirror {signoff['mirror']}")
    linearity_problem = None
    try:
        for corner in CORNERS:
            read_linearity(LINEARITY / f"{corner}.csv")
    except DatasheetError as error:
        linearity_problem = error
        say(f"{error}; the rest is drawn, and the run then fails")

    # simulate the curves and the schematic table
    # The model bench goes into a run of its own, since it runs two ngspice at a time itself.
    benches, orphans = row_benches(config)
    schematic_sims = {"schematic": [bench for bench in benches if bench != "model"]}
    if "model" in benches:
        schematic_sims["schematic_model"] = ["model"]
    if not options.draw_only:
        for name, arguments in SIMS.items():
            simulate(name, arguments)
        for name, arguments in schematic_sims.items():
            simulate(name, [*arguments, "--schematic"])
        for name, arguments in CAL_SIMS.items():
            simulate(name, arguments)
    if orphans:
        say(f"rows with no bench yet, shown as not measured: {', '.join(orphans)}")
    runs = {name: recorded(name) for name in [*SIMS, *schematic_sims, *CAL_SIMS]}
    for name in ("transfer", *CAL_SIMS):
        same_extraction(SIGNOFF_RUN, runs[name]["folder"])
    for name in ("transfer", "psrr", "noise", "wake", "gradient"):
        check_corners(runs[name]["folder"], name)
    check_corners(runs["mirror_mc"]["folder"], "mirror_mc", [f"{TYPICAL}_sample_{SAMPLES}"])

    # draw
    plt = pyplot()
    drawings = [
        ("transfer", draw_transfer, "VOUT and its error against IIN at the three corners"),
        ("psrr", draw_psrr, "VDDA rejection at VOUT against frequency at the three corners"),
        ("noise", draw_noise, "output noise density at the three corners"),
        ("wake", draw_wake, "VOUT after PD falls at 5, 100 and 200 uA at ss_1v62_m40 and tt_1v80_27"),
        ("mirror_mc", draw_mismatch, f"the mirror ratio of {SAMPLES} mismatch samples at {TYPICAL}"),
        ("gradient", draw_gradient, "the ratio shift by gradient direction and sign at the three corners"),
    ]
    entries = []
    for name, draw, shows in drawings:
        path = draw(plt, runs[name]["folder"])
        entries.append({**runs[name], "file": str(path), "shows": shows})
    linearity = {"file": str(FIGURES / "linearity.png"), "shows": "the model's VOUT error against the transistors' at the three corners",
                 "command": "make linearity", "folder": str(LINEARITY), "missed": []}
    if linearity_problem is None:
        draw_linearity(plt)
        newest = max((LINEARITY / f"{corner}.csv").stat().st_mtime for corner in CORNERS)
        linearity.update(started=f"files written {utc(newest)}", mirror="not recorded in build/linearity")
    else:
        # Remove an older picture, so that no figure stays behind without its run.
        pathlib.Path(linearity["file"]).unlink(missing_ok=True)
        linearity.update(started="not drawn", mirror=f"not drawn: {linearity_problem}")
    entries.append(linearity)
    calibrated_mode(plt, {name: runs[name] for name in CAL_SIMS})

    # write the records
    write_runs(entries, LAYOUT_PICTURE)
    write_table(config, signoff, [runs[name] for name in schematic_sims])
    say(f"done in {time.monotonic() - began:.0f} s")
    if linearity_problem is not None:
        raise linearity_problem


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, ValueError, OSError) as error:
        sys.exit(f"datasheet: {error}")
