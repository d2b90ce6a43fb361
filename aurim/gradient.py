"""Ratio shift under a threshold gradient."""

import math
import os
import pathlib
import re
import subprocess
import sys

from aurim import measure

GRADIENT_V = 1e-3
IDEAL_RATIO = 10 / 21.5
DIRECTIONS = {
    "x": (1.0, 0.0),
    "y": (0.0, 1.0),
    "diagonal": (math.sqrt(0.5), math.sqrt(0.5)),
    "antidiagonal": (math.sqrt(0.5), -math.sqrt(0.5)),
}
SLOT = re.compile(r"^x([bc])([a-z])_([mp])(\d+)([mp])(\d+)$", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this through the sign-off tool's bench")
    return value


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return match[0].replace("\n+", " ").split("\n")


def stacks(netlist_text):
    """Unit stacks of the ratio mirror: (slot, side, bottom name, cascode name) for each stack."""
    devices = {}
    for line in subcircuit(netlist_text, "aurim_mirror"):
        words = line.split()
        if not words or not SLOT.match(words[0]):
            continue
        kind, group, sx, x, sy, y = SLOT.match(words[0]).groups()
        width = float(re.search(r"(?i)\bW=([\d.eE+-]+)", line)[1])
        slot = ((-1 if sx.lower() == "m" else 1) * int(x), (-1 if sy.lower() == "m" else 1) * int(y))
        devices.setdefault((group.lower(), slot), {})[kind.lower()] = (words[0].lower(), words[1].upper(), width)

    found = []
    for (group, slot), pair in devices.items():
        if set(pair) != {"b", "c"}:
            raise ValueError(f"stack at {slot} has no bottom or no cascode")
        _, drain, width = pair["c"]
        if drain not in ("SENSE", "OUT"):
            continue
        side = "output" if drain == "OUT" else ("half" if width < 10 else "reference")
        found.append((slot, side, pair["b"][0], pair["c"][0]))
    counts = {side: sum(1 for stack in found if stack[1] == side) for side in ("output", "reference", "half")}
    if counts != {"output": 10, "reference": 21, "half": 1}:
        raise ValueError(f"mirror stacks found {counts}, not 10 output, 21 reference and 1 half")
    return found


def probe(instance, name):
    return f"@m.xmirror.{instance}.msky130_fd_pr__nfet_01v8[{name}]"


def deck(header, netlist, found):
    lines = [
        "AURIM ratio gradient",
        f".include {header}",
        f".include {netlist}",
        "Vdda vdda 0 {vdd}",
        "Vdomain domain 0 {vdd_domain}",
        "Iref ref 0 100u",
        "XMREF ref ref domain domain sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6",
        "XMSENSE sensed ref domain domain sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6",
        "Vin sensed sense 0",
        "Xbias 0 track vcasn vcasp ibias pd_buf pd_b clamp vdda 0 aurim_bias",
        "Xmirror sense out track vcasn clamp 0 aurim_mirror",
        "Vout out x 0",
        "Xfold x load vcasp pd_b vdda aurim_fold",
        "Xload load 0 aurim_load",
        "Xbuffer load vout vout ibias pd_buf pd_b vdda 0 aurim_buffer",
        ".control",
        "op",
        "let ratio = -i(vout) / i(vin)",
        'echo "case nominal $&ratio"',
    ]
    devices = [(slot, name) for slot, _, bottom, cascode in found for name in (bottom, cascode)]

    # keep the kit's delvto as variables, since vectors die with the plot of each op
    for index, (_, name) in enumerate(devices):
        lines += [f"let kit = {probe(name, 'delvto')}", f'set kit{index} = "$&kit"']
    for direction, (ax, ay) in DIRECTIONS.items():
        for sign in (1, -1):
            for index, (slot, name) in enumerate(devices):
                shift = sign * GRADIENT_V * (ax * slot[0] + ay * slot[1])
                lines.append(f"alter {probe(name, 'delvto')} = $kit{index} {'-' if shift < 0 else '+'} {abs(shift):.9g}")
            lines += ["op", "let ratio = -i(vout) / i(vin)", f'echo "case {direction}{"+" if sign > 0 else "-"} $&ratio"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    found = stacks(pathlib.Path(netlist).read_text())
    print(f"gradient: {len(found)} unit stacks read from the netlist")

    # run every direction and sign in one deck
    path = folder / "gradient.sp"
    path.write_text(deck(header, netlist, found))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "gradient.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^error", result.stdout + result.stderr):
        raise SystemExit(f"ngspice failed on {path}; see {folder / 'gradient.log'}")
    cases = dict(re.findall(r"(?m)^case (\S+) (\S+)$", result.stdout))
    expected = 1 + 2 * len(DIRECTIONS)
    if len(cases) != expected:
        raise SystemExit(f"ngspice printed {len(cases)} of {expected} cases; see {folder / 'gradient.log'}")

    # report each case and the worst
    nominal = float(cases.pop("nominal"))
    print(f"ratio_nominal = {nominal:.7g}")
    if abs(nominal / IDEAL_RATIO - 1.0) > 0.02:
        raise SystemExit(f"the nominal ratio {nominal:.5g} is more than 2 % from {IDEAL_RATIO:.5g}, so the mirror is not at its operating point")
    shifts = {}
    for name, value in cases.items():
        shifts[name] = 100.0 * (float(value) / nominal - 1.0)
        print(f"shift_{name.replace('+', '_plus').replace('-', '_minus')}_pct = {shifts[name]:.5g}")
    print(f"ratio_shift_pct = {abs(measure.worst(list(shifts.values()))):.5g}")


if __name__ == "__main__":
    main()
