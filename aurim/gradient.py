"""Ratio shift under a threshold gradient."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from collections import namedtuple

from aurim import measure

GRADIENT_V = 1e-3
LAYOUT = pathlib.Path("build/gds/aurim_mirror.gds")
CELL = "aurim_mirror"
FOLD_SCHEMATIC = pathlib.Path("spice/aurim_fold.spice")
DIRECTIONS = {
    "x": (1.0, 0.0),
    "y": (0.0, 1.0),
    "diagonal": (math.sqrt(0.5), math.sqrt(0.5)),
    "antidiagonal": (math.sqrt(0.5), -math.sqrt(0.5)),
}
GROUPS = {"SENSE": "reference", "OUT": "output", "TRACK": "tracking", "VSS": "dummy"}
SIDES = {"PA": "diode", "PB": "output", "VDDA": "dummy"}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this through the sign-off tool's bench")
    return value


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return re.sub(r"\n\+", " ", match[0]).split("\n")


def label_positions(layout, cell=CELL):
    """Text labels of the top cell as {lower-case text: (x, y)} in um."""
    import klayout.db

    if not pathlib.Path(layout).is_file():
        raise FileNotFoundError(f"{layout} is missing; run make layout")
    library = klayout.db.Layout()
    library.read(str(layout))
    top = library.cell(cell)
    if top is None:
        raise ValueError(f"{layout} has no cell {cell}")
    positions = {}
    for layer in library.layer_indexes():
        for shape in top.shapes(layer).each(klayout.db.Shapes.STexts):
            text = shape.text
            name = text.string.lower()
            place = (round(text.x * library.dbu, 4), round(text.y * library.dbu, 4))
            if positions.setdefault(name, place) != place:
                raise ValueError(f"label {text.string} sits at two places, {positions[name]} and {place}")
    return positions


def transistors(netlist_text, cell=CELL):
    """MOS devices of a subcircuit as dicts of name, drain, gate, source and width in um."""
    found = []
    for line in subcircuit(netlist_text, cell)[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "xm" or not any("fet" in word.lower() for word in words[5:6]):
            continue
        width = re.search(r"(?i)\bw\s*=\s*(\S+)", line)
        if not width:
            raise ValueError(f"device {words[0]} gives no width")
        value = measure.spice_number(width[1])
        found.append({"name": words[0].lower(), "drain": words[1].upper(), "gate": words[2].upper(),
                      "source": words[3].upper(), "width": value * 1e6 if value < 1e-3 else value})
    return found


def stacks(netlist_text, positions):
    """Labelled unit stacks, each with its position, group and bottom and cascode names.

    A labelled net joined by two devices is a stack's middle node. The device whose other
    diffusion lies on VSS is the bottom, the other is the cascode, and the cascode's far
    diffusion names the group. Extraction orders drain and source arbitrarily, so both ends
    are read. Dummies stay in the list, since they fill the grid that sets the pitch.
    """
    devices = transistors(netlist_text)
    ports = {word.upper() for word in subcircuit(netlist_text, CELL)[0].split()[2:]}
    found = []
    for net, place in positions.items():
        if net.upper() in ports:
            continue
        touching = [device for device in devices if net.upper() in (device["drain"], device["source"])]
        if not touching:
            continue
        if len(touching) != 2:
            raise ValueError(f"middle node {net} joins {len(touching)} devices, not 2")
        far = [device["source"] if device["drain"] == net.upper() else device["drain"] for device in touching]
        if "VSS" not in far:
            raise ValueError(f"middle node {net} has no bottom device on VSS")

        if far[0] == "VSS":
            bottom, cascode, end = touching[0], touching[1], far[1]
        else:
            bottom, cascode, end = touching[1], touching[0], far[0]
        if end not in GROUPS:
            raise ValueError(f"cascode {cascode['name']} of {net} ends on {end}, not on SENSE, OUT, TRACK or VSS")
        found.append({"net": net, "position": place, "group": GROUPS[end], "width": cascode["width"],
                      "bottom": bottom["name"], "cascode": cascode["name"],
                      "devices": [bottom["name"], cascode["name"]]})

    # mark the narrow reference stack as the half unit
    reference = [stack for stack in found if stack["group"] == "reference"]
    if not reference or not any(stack["group"] == "output" for stack in found):
        raise ValueError("no labelled output or reference stack was found")
    full = max(stack["width"] for stack in reference)
    for stack in reference:
        if stack["width"] < 0.75 * full:
            stack["group"] = "half"
    return found


def fingers(netlist_text, positions):
    """Labelled fold fingers, each with its position and side.

    A label that names a device of the fold's schematic is that finger's place, and the finger's drain
    gives its side. Every main finger must carry a label, so that none is left out of the gradient.
    """
    devices = {device["name"]: device for device in transistors(netlist_text, "aurim_fold")}
    found = []
    for name, place in positions.items():
        device = devices.get(name)
        if device is None:
            continue
        if device["drain"] not in SIDES:
            raise ValueError(f"labelled device {name} has its drain on {device['drain']}, not on PA, PB or VDDA")
        found.append({"net": name, "position": place, "group": SIDES[device["drain"]], "width": device["width"],
                      "devices": [name]})
    labelled = {finger["net"] for finger in found}
    unlabelled = sorted(name for name, device in devices.items() if device["drain"] in ("PA", "PB") and name not in labelled)
    if unlabelled:
        raise ValueError(f"main fingers without a label in the layout: {', '.join(unlabelled)}")
    if not any(finger["group"] == "diode" for finger in found) or not any(finger["group"] == "output" for finger in found):
        raise ValueError("no labelled diode or output finger was found")
    return found


def pitch_units(found, measured=("output", "reference", "half")):
    """Positions in slot pitches about the centre of the measured units, and the pitch in um."""
    def spacing(values):
        steps = sorted({round(b - a, 3) for a, b in zip(sorted(set(values)), sorted(set(values))[1:])})
        return steps[0] if steps else None

    xs = [stack["position"][0] for stack in found]
    ys = [stack["position"][1] for stack in found]
    pitch_x = spacing(xs)
    pitch_y = spacing(ys) or pitch_x
    if pitch_x is None:
        raise ValueError("every stack sits in one column, so the x pitch is unknown")
    ratio = [stack for stack in found if stack["group"] in measured]
    centre_x = (min(s["position"][0] for s in ratio) + max(s["position"][0] for s in ratio)) / 2
    centre_y = (min(s["position"][1] for s in ratio) + max(s["position"][1] for s in ratio)) / 2
    for stack in found:
        stack["slot"] = ((stack["position"][0] - centre_x) / pitch_x, (stack["position"][1] - centre_y) / pitch_y)
    return pitch_x, pitch_y


def schematic_copy(text, cell, name):
    """A cell's subcircuit from its schematic text under another name, so that it can sit beside the extracted one."""
    lines = subcircuit(text, cell)
    return "\n".join([re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {name}", lines[0])] + lines[1:]) + "\n"


# What the gradient reads of each drawn block: its units, the groups of its ratio's numerator and
# denominator, the ratio in the deck, and the schematic that names its devices when the extraction cannot
Block = namedtuple("Block", "cell layout instance model units numerator denominator ratio schematic")
BLOCKS = {
    "mirror": Block(CELL, LAYOUT, "xmirror", "nfet", stacks, ("output",), ("reference", "half"),
                    "-i(vout) / i(vin)", None),
    "fold": Block("aurim_fold", pathlib.Path("build/gds/aurim_fold.gds"), "xfold", "pfet", fingers, ("output",), ("diode",),
                  "i(vload) / -i(vout)", FOLD_SCHEMATIC),
}


def ideal_ratio(found, block=BLOCKS["mirror"]):
    width = {group: sum(s["width"] for s in found if s["group"] == group) for group in block.numerator + block.denominator}
    return sum(width[group] for group in block.numerator) / sum(width[group] for group in block.denominator)


def probe(device, parameter, block=BLOCKS["mirror"]):
    return f"@m.{block.instance}.{device}.msky130_fd_pr__{block.model}_01v8[{parameter}]"


def deck(header, netlist, found, block=BLOCKS["mirror"], schematic=None):
    lines = [
        "AURIM ratio gradient",
        f".include {header}",
        f".include {netlist}",
        *([f".include {schematic}"] if schematic else []),
        "Vdda vdda 0 {vdd}",
        "Vdomain domain 0 {vdd_domain}",
        "Iref ref 0 100u",
        "XMREF ref ref domain domain sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6",
        "XMSENSE sensed ref domain domain sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6",
        "Vin sensed sense 0",
        "Xbias 0 track vcasn vcasp ibias pd_buf pd_b clamp rdy sense vbp hold vdda 0 aurim_bias",
        "Xmirror sense out track vcasn clamp 0 aurim_mirror",
        "Vout out x 0",
        "Xfold x load vcasp pd_b vbp hold vdda 0 aurim_fold",
        "Vload load load_meter 0",
        "Xload load_meter 0 aurim_load",
        "Xbuffer load vout vout ibias pd_buf pd_b 0 cmp 0 0 0 0 0 0 0 vdda 0 aurim_buffer",
        ".control",
        "op",
        f"let ratio = {block.ratio}",
        'set reference = "$&ratio"',
        "let deviation = (ratio - $reference) * 1e9",
        'echo "case nominal $reference $&deviation"',
    ]
    if schematic:
        lines = [re.sub(rf" {block.cell}$", f" {block.cell}_schematic", line) for line in lines]
    devices = [(unit["slot"], name) for unit in found if unit["group"] != "dummy" for name in unit["devices"]]

    # keep the kit's delvto as variables, since vectors die with the plot of each op
    for index, (_, name) in enumerate(devices):
        lines += [f"let kit = {probe(name, 'delvto', block)}", f'set kit{index} = "$&kit"']
    for direction, (ax, ay) in DIRECTIONS.items():
        for sign in (1, -1):
            for index, (slot, name) in enumerate(devices):
                shift = sign * GRADIENT_V * (ax * slot[0] + ay * slot[1])
                lines.append(f"alter {probe(name, 'delvto', block)} = $kit{index} {'-' if shift < 0 else '+'} {abs(shift):.9g}")
            lines += ["op", f"let deviation = ({block.ratio} - $reference) * 1e9",
                      f'echo "case {direction}{"+" if sign > 0 else "-"} $reference $&deviation"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Print a drawn block's ratio shift under a linear threshold gradient.")
    parser.add_argument("layout", nargs="?", type=pathlib.Path, help="the block's GDS, if not its usual one")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="mirror")
    args = parser.parse_args(argv)
    block = BLOCKS[args.block]
    layout = args.layout or block.layout
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    # positions from the drawn labels, groups from the netlist's connections
    # Take a block's devices from its schematic where the labels name them: the extraction renumbers
    # devices and adds only capacitance, which moves no DC point.
    positions = label_positions(layout, block.cell)
    schematic = None
    if block.schematic:
        text = block.schematic.read_text()
        schematic = folder / f"{block.cell}_schematic.spice"
        schematic.write_text(schematic_copy(text, block.cell, f"{block.cell}_schematic"))
    else:
        text = pathlib.Path(netlist).read_text()
    found = block.units(text, positions)
    measured = block.numerator + block.denominator
    pitch_x, pitch_y = pitch_units(found, measured)
    counts = {group: sum(1 for s in found if s["group"] == group) for group in sorted({s["group"] for s in found})}
    print(f"gradient: {len(found)} labelled units of {block.cell} from {layout}, {counts}, pitch {pitch_x:g} x {pitch_y:g} um")
    for group in measured:
        slots = [s["slot"] for s in found if s["group"] == group]
        if slots:
            centroid = (sum(x for x, _ in slots) / len(slots), sum(y for _, y in slots) / len(slots))
            print(f"gradient: {group} centroid at ({centroid[0]:.4f}, {centroid[1]:.4f}) pitches")

    # run every direction and sign in one deck
    path = folder / "gradient.sp"
    path.write_text(deck(header, netlist, found, block, schematic))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "gradient.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^error", result.stdout + result.stderr):
        raise SystemExit(f"ngspice failed on {path}; see {folder / 'gradient.log'}")
    # Each case prints a rounded reference and its own deviation from it in parts per 1e9, since echo gives six digits
    cases = {name: float(reference) + 1e-9 * float(deviation)
             for name, reference, deviation in re.findall(r"(?m)^case (\S+) (\S+) (\S+)$", result.stdout)}
    expected = 1 + 2 * len(DIRECTIONS)
    if len(cases) != expected:
        raise SystemExit(f"ngspice printed {len(cases)} of {expected} cases; see {folder / 'gradient.log'}")

    # report each case and the worst
    nominal = cases.pop("nominal")
    ideal = ideal_ratio(found, block)
    print(f"ratio_nominal = {nominal:.7g}")
    if abs(nominal / ideal - 1.0) > 0.02:
        raise SystemExit(f"the nominal ratio {nominal:.5g} is more than 2 % from {ideal:.5g}, so {block.cell} is not at its operating point")
    shifts = {}
    for name, value in cases.items():
        shifts[name] = 100.0 * (value / nominal - 1.0)
        print(f"shift_{name.replace('+', '_plus').replace('-', '_minus')}_pct = {shifts[name]:.5g}")
    print(f"ratio_shift_pct = {abs(measure.worst(list(shifts.values()))):.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"gradient: {error}")
