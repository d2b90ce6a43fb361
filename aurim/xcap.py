"""X's capacitance to quiet nodes"""

import math
import os
import pathlib
import re
import sys

from aurim import decks
from aurim.measure import spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
OPEN = ROOT / "benches" / "lib" / "open.spice"
BLOCKS = ("aurim_bias", "aurim_mirror", "aurim_fold", "aurim_load", "aurim_buffer")
FREQUENCIES = (1e6, 20e6)
HELD_TOLERANCE_V = 1e-3
COPY_TOLERANCE = 0.02
PB_DROP_MIN_V = 0.05
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class XcapError(Exception):
    """A deck that failed, or an operating point that the measure cannot use."""


def cell_views(text):
    """Each subcircuit of a sign-off netlist, as {name: 'extracted' or 'schematic'}, from the comment above it."""
    views = {}
    previous = ""
    for line in text.splitlines():
        subcircuit = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if subcircuit:
            views[subcircuit[1].lower()] = "extracted" if re.search(r"(?i)\bextracted\b", previous) else "schematic"
        if line.strip():
            previous = line
    return views


def route_capacitance(text, subcircuit="aurim_open"):
    """The estimated route CWX on X in a subcircuit, in F, or None where it has none."""
    match = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?^\.ends", text)
    if not match:
        raise XcapError(f"no .subckt {subcircuit} in the text")
    for line in match[0].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper() == "CWX":
            if words[1].upper() != "X":
                raise XcapError(f"CWX sits on {words[1]}, not on X")
            return spice_number(words[3])
    return None


def figures(output):
    """The name = number lines of an ngspice run."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def deck(header, netlist):
    lines = [
        "AURIM X capacitance",
        f".include {header}",
        f".include {netlist}",
        f".include {OPEN}",
        "",
        "* rippled supply, PD low, 100 uA in",
        "Vdda vdda 0 dc {vdd} ac 1",
        "Iin 0 sensed 100u",
        "Vin sensed sense 0",
        "",
        "* chain with the array's OUT on its own meter",
        "Xopen sense out x load load load vout vout ibias ibias 0 vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim_open",
        "Varray x out 0",
        "",
        "* Hold X at its own level below VDDA once the chain has found it. The break is",
        "* open for the first operating point, so that the fold's diode sets X there.",
        "Vhold vdda held 0",
        "Rbreak held x 1e12",
        "",
        "* fold copy at the chain's levels",
        "* X, VCASP, PD_B and VBP follow VDDA, so that the copy's diode and output paths carry",
        "* no ripple and its X port draws only through its capacitance to HOLD, LOAD and VSS.",
        "Vcopy_x vdda copy_drive 0",
        "Vcopy_meter copy_drive copy_x 0",
        "Vcopy_vcasp vdda copy_vcasp 0",
        "Vcopy_pd_b vdda copy_pd_b 0",
        "Vcopy_vbp vdda copy_vbp 0",
        "Vcopy_hold copy_hold 0 0",
        "Vcopy_load copy_load 0 0",
        "Xcopy copy_x copy_load copy_vcasp copy_pd_b copy_vbp copy_hold vdda 0 aurim_fold",
        "",
        "* Hold the copy's PB to follow VDDA too, once it has found its level. The supply",
        "* cancellation branch draws its current out of PB, which would otherwise move PB",
        "* against X and reach the meter through the output mains' overlap.",
        "Vcopy_pb vdda copy_pb_drive 0",
        "Rcopy_pb copy_pb_drive xcopy.pb 1e12",
        "",
        ".control",
        "op",
        "let x_free = v(x)",
        'echo "x_free_v = $&x_free"',
        'echo "vcasn_v = $&v(xopen.vcasn)"',
        "let iin = i(vin) * 1e6",
        'echo "iin_ua = $&iin"',
        "let array = i(varray) * 1e6",
        'echo "array_ua = $&array"',
        "",
        "* Keep each level as a variable, since vectors die with the plot of each op.",
    ]
    for name, expression in (("drop", "v(vdda) - v(x)"), ("vcasp", "v(vdda) - v(xopen.vcasp)"),
                             ("pd_b", "v(vdda) - v(xopen.pd_b)"), ("vbp", "v(vdda) - v(xopen.vbp)"),
                             ("hold", "v(xopen.hold)"), ("load", "v(load)")):
        lines += [f"let level = {expression}", f'set {name} = "$&level"']
    lines += [
        "alter Vhold dc = $drop",
        "alter Rbreak = 1m",
        "alter Vcopy_x dc = $drop",
        "alter Vcopy_vcasp dc = $vcasp",
        "alter Vcopy_pd_b dc = $pd_b",
        "alter Vcopy_vbp dc = $vbp",
        "alter Vcopy_hold dc = $hold",
        "alter Vcopy_load dc = $load",
        "op",
        "let level = v(vdda) - v(xcopy.pb)",
        'set pb = "$&level"',
        'echo "copy_pb_drop_v = $pb"',
        "alter Vcopy_pb dc = $pb",
        "alter Rcopy_pb = 1m",
        "op",
        'echo "x_held_v = $&v(x)"',
        "let level = v(vdda) - v(xcopy.pb)",
        'echo "copy_pb_held_drop_v = $&level"',
        "let copy = -i(vcopy_meter) * 1e6",
        'echo "copy_diode_ua = $&copy"',
    ]

    # Take each share at one frequency as Im(I / V(X)) / omega
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e6:g}mhz"
        lines += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let array = imag(i(varray) / v(x)) / (2 * pi * {frequency:g}) * 1e15",
            f"let fold = imag(i(vcopy_meter) / v(copy_x)) / (2 * pi * {frequency:g}) * 1e15",
            f'echo "array_{tag}_ff = $&array"',
            f'echo "fold_{tag}_ff = $&fold"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shares(found, route_f, vdd):
    """The array's, the fold's and the route's capacitance and their sums, in fF, at each frequency."""
    for name in ("x_free_v", "x_held_v", "vcasn_v", "iin_ua", "array_ua", "copy_diode_ua", "copy_pb_drop_v",
                 "copy_pb_held_drop_v"):
        if name not in found:
            raise XcapError(f"the deck printed no {name}")
    if abs(found["x_held_v"] - found["x_free_v"]) > HELD_TOLERANCE_V:
        raise XcapError(f"X held at {found['x_held_v']:.4f} V, not at its free level {found['x_free_v']:.4f} V")
    if not (0.1 < found["x_free_v"] < vdd - 0.3 and found["vcasn_v"] > 0.3 and found["array_ua"] > 0):
        raise XcapError(f"no running chain: X at {found['x_free_v']:.3f} V, VCASN at {found['vcasn_v']:.3f} V, "
                        f"{found['array_ua']:.2f} uA out of the array")

    # Refuse a PB that the hold does not reach, such as a node the copy lacks
    if found["copy_pb_drop_v"] < PB_DROP_MIN_V:
        raise XcapError(f"the fold copy's PB sits {found['copy_pb_drop_v']:.4f} V below VDDA, so the hold found no PB")
    if abs(found["copy_pb_held_drop_v"] - found["copy_pb_drop_v"]) > HELD_TOLERANCE_V:
        raise XcapError(f"the fold copy's PB held {found['copy_pb_held_drop_v']:.4f} V below VDDA, "
                        f"not at its free {found['copy_pb_drop_v']:.4f} V")
    if abs(found["copy_diode_ua"] / found["array_ua"] - 1) > COPY_TOLERANCE:
        raise XcapError(f"the fold copy's diode carries {found['copy_diode_ua']:.2f} uA, "
                        f"not the array's {found['array_ua']:.2f} uA")
    route = route_f * 1e15
    result = {}
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e6:g}mhz"
        if f"array_{tag}_ff" not in found or f"fold_{tag}_ff" not in found:
            raise XcapError(f"the deck printed no shares at {frequency / 1e6:g} MHz")
        array, fold = found[f"array_{tag}_ff"], found[f"fold_{tag}_ff"]
        if not (math.isfinite(array) and math.isfinite(fold)):
            raise XcapError(f"a share at {frequency / 1e6:g} MHz is not finite")
        result[tag] = {"array": array, "fold": fold, "route": route, "before_route": array + fold,
                       "total": array + fold + route}
    return result


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"xcap: {name} is not set; run this through the sign-off tool's bench")
    return value


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    # Say which blocks are drawn
    views = cell_views(pathlib.Path(netlist).read_text())
    missing = [block for block in BLOCKS if block not in views]
    if missing:
        raise SystemExit(f"xcap: the netlist has no {', '.join(missing)}")
    for view in ("extracted", "schematic"):
        names = [block for block in BLOCKS if views[block] == view]
        print(f"xcap: {view}: {', '.join(names) or 'none'}")
    route = route_capacitance(OPEN.read_text())
    if route is None:
        print(f"xcap: {OPEN.relative_to(ROOT)} has no CWX on X, so the route adds 0 fF")
        route = 0.0
    else:
        print(f"xcap: the route is the estimate CWX of {route * 1e15:g} fF in {OPEN.relative_to(ROOT)}")

    # Run the chain with X following VDDA
    path = folder / "xcap.sp"
    path.write_text(deck(header, netlist))
    print(f"xcap: running {path} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
    try:
        output = decks.run(path, folder / "xcap.log")
        found = figures(output)
        result = shares(found, route, vdd)
    except (decks.DeckError, XcapError) as error:
        print(f"xcap: {error}", file=sys.stderr)
        return 1
    print(f"xcap: X at {found['x_free_v']:.4f} V, held at {found['x_held_v']:.4f} V, with {found['iin_ua']:.2f} uA in")
    print(f"xcap: the fold copy's PB held {found['copy_pb_held_drop_v']:.4f} V below VDDA")

    # Print each share, then the 20 MHz total
    # The array's share grows with frequency, since TRACK and VCASN stop following VDDA.
    main_figures = result[f"{FREQUENCIES[0] / 1e6:g}mhz"]
    for name in ("array", "fold", "route"):
        print(f"x_capacitance_{name}_ff = {main_figures[name]:.4g}")
    print(f"x_capacitance_before_route_ff = {main_figures['before_route']:.4g}")
    print(f"x_capacitance_ff = {main_figures['total']:.4g}")
    print(f"x_capacitance_20mhz_ff = {result['20mhz']['total']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
