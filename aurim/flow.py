"""Calibration logic's flow"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
MEASURE = ROOT / "flow" / "measure.tcl"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
THREADS = 2

# figures that every corner's session prints, and the layout's, which the slow corner's session adds
CORNER_FIGURES = ("setup_slack_s", "hold_slack_s", "slew_violations", "cap_violations", "fanout_violations")
LAYOUT_FIGURES = ("antenna_violations", "cells", "fill", "tap", "decap")
COUNTS = {"slew_violations", "cap_violations", "fanout_violations", "antenna_violations", "cells", "fill", "tap", "decap"}

# a slack this large means that no constrained path reached the check
UNCONSTRAINED_S = 1e-3


def say(name, value):
    print(f"{name} = {value:.6g}")


def work_home():
    """The flow's WORK_HOME: under the bench's folder in a sign-off run, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder).resolve() / "flow" if folder else ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise OSError(f"FLOW_HOME is {home!r}, which holds no OpenROAD flow Makefile")
    return pathlib.Path(home)


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def make_environment():
    """The caller's environment without its make's flags, so that the flow's make runs on its own."""
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def flow_variables(text, names):
    """Values of the flow's print-NAME lines, as {name: list of words}."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            found[name] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise ValueError(f"the flow gives no value for {', '.join(missing)}")
    return found


def read_variables(work, names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)), capture_output=True,
                            text=True, env=make_environment())
    if result.returncode != 0:
        raise RuntimeError(f"the flow's make could not read {CONFIG}:\n{result.stderr[-2000:]}")
    return flow_variables(result.stdout, names)


def run_steps(work, log):
    """Run the flow's steps in order into one log."""
    with log.open("w") as stream:
        for step in STEPS:
            start = time.monotonic()
            print(f"flow: {step}", flush=True)
            stream.write(f"flow: make {step}\n")
            stream.flush()
            result = subprocess.run(make_command(work, step), stdout=stream, stderr=subprocess.STDOUT,
                                    env=make_environment())
            if result.returncode != 0:
                tail = log.read_text(errors="replace").splitlines()[-30:]
                raise RuntimeError(f"make {step} ended with status {result.returncode}; see {log}\n" + "\n".join(tail))
            print(f"flow: {step} took {time.monotonic() - start:.0f} s", flush=True)


def route_violations(report_text, log_text):
    """Routing DRC violations from the detailed router's report, checked against its last count in the log."""
    listed = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        words = line.strip()
        if not words:
            continue
        if words.startswith("violation type:"):
            listed += 1
        elif not (words.startswith("srcs:") or words.startswith("bbox =") or words.startswith("congestion information:")):
            raise ValueError(f"line {number} of the routing DRC report is not a violation's: {line!r}")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text)
    if not counts:
        raise ValueError("the detailed router's log gives no final violation count")
    if int(counts[-1]) != listed:
        raise ValueError(f"the routing DRC report lists {listed} violations, but the router's log ends with {counts[-1]}")
    return listed


def read_measure(text, layout):
    """Figures of one corner's session, from its 'measure NAME VALUE' lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("measure "):
            continue
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"unreadable measure line: {line!r}")
        name, value = words[1], words[2]
        if name in found:
            raise ValueError(f"{name} is measured twice")
        if name == "corner":
            found[name] = value
            continue
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} reads {value!r}, not a number")
        if not math.isfinite(number):
            raise ValueError(f"{name} reads {value}")
        if name in COUNTS and (number < 0 or number != int(number)):
            raise ValueError(f"{name} reads {value}, not a count")
        found[name] = number
    needed = ("corner", *CORNER_FIGURES, *(LAYOUT_FIGURES if layout else ()), "end")
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"the session printed no {', '.join(missing)}")
    for name in ("setup_slack_s", "hold_slack_s"):
        if abs(found[name]) >= UNCONSTRAINED_S:
            raise ValueError(f"{name} reads {found[name]:g} s, so no constrained path reached the check")
    if layout and found["cells"] == 0:
        raise ValueError("the final design holds no standard cells")
    return found


def session_faults(text):
    """Errors, and the timer's warnings (such as SDC names that match nothing), in a session's log."""
    return [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("[WARNING STA-")]


def measure_corner(work, corner, liberty, results, layout):
    environment = dict(os.environ, MEASURE_CORNER=corner, MEASURE_LIBERTY=" ".join(liberty),
                       MEASURE_ODB=str(results / "6_final.odb"), MEASURE_SPEF=str(results / "6_final.spef"),
                       MEASURE_SDC=str(SDC), MEASURE_LAYOUT="1" if layout else "0")
    log = work / f"measure_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(MEASURE)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"openroad ended with status {result.returncode} at the {corner} corner; see {log}")
    faults = session_faults(text)
    if faults:
        raise ValueError(f"the {corner} session reports {faults[0]!r}; see {log}")
    found = read_measure(text, layout)
    if found["corner"] != corner:
        raise ValueError(f"the session for {corner} reports corner {found['corner']}")
    return found


def summary(slow, fast, drc):
    """The bench's figures from both corners' sessions and the router's count, in printed order."""
    found = {}
    for corner, figures in (("slow", slow), ("fast", fast)):
        found[f"flow_setup_slack_{corner}_ns"] = figures["setup_slack_s"] * 1e9
        found[f"flow_hold_slack_{corner}_ns"] = figures["hold_slack_s"] * 1e9
    found["flow_drc_violations"] = drc
    found["flow_antenna_violations"] = slow["antenna_violations"]

    # take the worse corner's electrical counts
    for name in ("slew", "cap", "fanout"):
        found[f"flow_{name}_violations"] = max(slow[f"{name}_violations"], fast[f"{name}_violations"])
    found["flow_cells"] = slow["cells"]
    return found


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m aurim.flow")
    start = time.monotonic()
    work = work_home()
    work.mkdir(parents=True, exist_ok=True)
    folders = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR")
    variables = read_variables(work, ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", *folders))
    if variables["CORNERS"] != ["slow", "fast"]:
        raise ValueError(f"the flow's CORNERS are {variables['CORNERS']}, not slow fast")
    for liberty in variables["SLOW_LIB_FILES"] + variables["FAST_LIB_FILES"]:
        if not pathlib.Path(liberty).is_file():
            raise OSError(f"Liberty file {liberty} is missing; is PDK_ROOT set?")

    # start from an empty design folder, so that nothing stale is read
    paths = {name: pathlib.Path(variables[name][0]) for name in folders}
    for path in paths.values():
        if work not in path.parents:
            raise ValueError(f"{path} lies outside {work}")
        shutil.rmtree(path, ignore_errors=True)
    print(f"flow: aurim_cal through the stock flow in {work}", flush=True)
    run_steps(work, work / "flow.log")

    # check what the measurement reads
    results, logs, reports = paths["RESULTS_DIR"], paths["LOG_DIR"], paths["REPORTS_DIR"]
    needed = [results / "6_final.odb", results / "6_final.spef", results / "6_final.gds",
              reports / "5_route_drc.rpt", logs / "5_2_route.log"]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise OSError(f"the flow left no {', '.join(missing)}")

    # judge each corner alone on the final design
    figures = {}
    for corner in ("slow", "fast"):
        found = measure_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"], results, corner == "slow")
        print(f"flow: {corner} corner, setup {found['setup_slack_s'] * 1e9:.4f} ns, hold {found['hold_slack_s'] * 1e9:.4f} ns, "
              f"violations of slew {found['slew_violations']:.0f}, capacitance {found['cap_violations']:.0f}, "
              f"fanout {found['fanout_violations']:.0f}")
        figures[corner] = found
    drc = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    layout = figures["slow"]
    print(f"flow: {layout['cells']:.0f} standard cells counted, leaving out {layout['fill']:.0f} fill, "
          f"{layout['tap']:.0f} tap and {layout['decap']:.0f} decap cells")

    # print the figures
    for name, value in summary(figures["slow"], figures["fast"], drc).items():
        say(name, value)
    say("flow_wall_time_s", time.monotonic() - start)
    print(f"flow: the GDS is {results / '6_final.gds'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow: {error}")
