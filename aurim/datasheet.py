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
DIRECTIONS = ("x", "y", "diagonal", "antidiagonal")
WAKE_LEVELS = (("5u", "_5ua", "5 uA"), ("100u", "", "100 uA"), ("200u", "_200ua", "200 uA"))
WAKE_CORNERS = ("ss_1v62_m40", "tt_1v80_27")
NETLISTS = {"extracted": "mirror array extracted", "schematic": "every block schematic"}
CORNER_COLOURS = {"tt_1v80_27": "black", "ss_1v62_m40": "tab:blue", "ff_1v98_105": "tab:red"}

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
        corner, _, note = where.partition(",")
        try:
            value = float(text) if text.strip() else None
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {text!r} is not a number") from None
        found.append((name, corner.strip(), note.strip(), value, unit or ""))
    return found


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
    command = ["signoff", "sim", str(CONFIG), *arguments, "-j", JOBS, "--out", str(folder)]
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
    lines = [RUNS_INTRO.format(generator=GENERATOR)]
    lines += list_table(["Figure", "Shows", "Command", "Run folder", "Run started", "Netlist"], rows)
    missed = [f"- ``{entry['folder']}``: {', '.join(entry['missed'])}" for entry in entries if entry.get("missed")]
    lines += ["", "Rows that a run above missed:", ""] + (missed or ["- none"])
    path = FIGURES / "runs.rst"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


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
and every other block simulated from its schematic. The schematic figures come from
``{schematic_command}``, the run in ``{schematic_folder}`` that started {schematic_started}, where every
block is its schematic and the mirror carries no wire capacitance. Each row appears at the corners
that the sign-off judges it at; where a bench prints several values at one corner, the cell gives the
one that the limits judge hardest. A row that a run did not measure says so.
"""


def write_table(config, signoff, schematic):
    """Every row at every judged corner, the extracted run's figure beside the schematic run's."""
    extracted_values = signoff["values"]
    schematic_values = values_csv(pathlib.Path(schematic["folder"]) / "spec" / "values.csv")
    known = {row["name"] for row in config["rows"]}
    for name, *_ in extracted_values + schematic_values:
        if name not in known:
            raise DatasheetError(f"row {name} of a values.csv is not a row of {CONFIG}")

    rows = []
    for row in config["rows"]:
        mine = [entry for entry in extracted_values if entry[0] == row["name"]]
        theirs = [entry for entry in schematic_values if entry[0] == row["name"]]
        for corner in judged_corners(row, config):
            notes = {note for _, where, note, _, _ in mine + theirs if where == corner and note}
            where = f"{corner}, {', '.join(sorted(notes))}" if notes else corner
            rows.append([row["name"], limit_text(row), where, cell(row, mine, corner), cell(row, theirs, corner)])

    lines = [TABLE_INTRO.format(
        generator=GENERATOR, report=SIGNOFF_RUN / "spec" / "values.csv", schematic=f"{schematic['folder']}/spec/values.csv",
        config=CONFIG, signoff_folder=SIGNOFF_RUN, signoff_started=signoff["started"], signoff_ended=signoff["ended"],
        verdict=signoff["verdict"], signoff_mirror=signoff["mirror"], schematic_command=schematic["command"],
        schematic_folder=schematic["folder"], schematic_started=schematic["started"])]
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
    options = parser.parse_args(argv)
    began = time.monotonic()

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
    benches, orphans = row_benches(config)
    schematic_arguments = [*benches, "--schematic"]
    if not options.draw_only:
        for name, arguments in SIMS.items():
            simulate(name, arguments)
        simulate("schematic", schematic_arguments)
    if orphans:
        say(f"rows with no bench yet, shown as not measured: {', '.join(orphans)}")
    runs = {name: recorded(name) for name in [*SIMS, "schematic"]}
    same_extraction(SIGNOFF_RUN, runs["transfer"]["folder"])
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

    # write the records
    write_runs(entries, LAYOUT_PICTURE)
    write_table(config, signoff, runs["schematic"])
    say(f"done in {time.monotonic() - began:.0f} s")
    if linearity_problem is not None:
        raise linearity_problem


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, ValueError, OSError) as error:
        sys.exit(f"datasheet: {error}")
