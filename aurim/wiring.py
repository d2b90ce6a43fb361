"""Extracted wiring capacitance"""

import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def value(word):
    """A SPICE number with its scale suffix, in base units."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def subcircuit_lines(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", joined)
    if not match:
        raise ValueError(f"no .subckt {name} in the extracted netlist")
    return match[0].splitlines()


def capacitors(text, name):
    """Capacitors of a subcircuit as (net, net, farads), net names upper-cased."""
    found = []
    for line in subcircuit_lines(text, name):
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without two nets and a value: {line!r}")
        found.append((words[1].upper(), words[2].upper(), value(words[3])))
    if not found:
        raise ValueError(f"no capacitor in .subckt {name}")
    return found


def coupling(text, name, net, others):
    """Capacitance from net to each of others and to the rest, in farads; raises if a net is in no capacitor."""
    caps = capacitors(text, name)
    present = {a for a, _, _ in caps} | {b for _, b, _ in caps}
    missing = [wanted for wanted in (net, *others) if wanted.upper() not in present]
    if missing:
        raise ValueError(f"no capacitor in .subckt {name} touches {', '.join(missing)}")

    split = {other.upper(): 0.0 for other in others}
    split["rest"] = 0.0
    for a, b, farads in caps:
        if net.upper() not in (a, b) or a == b:
            continue
        other = b if a == net.upper() else a
        split[other if other in split else "rest"] += farads
    return split


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a net's extracted capacitance to chosen nets and to the rest.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="aurim_mirror")
    parser.add_argument("--net", default="OUT")
    parser.add_argument("--to", default="VSS,SENSE")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            text = handle.read()
        split = coupling(text, args.cell, args.net, args.to.split(","))
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    print(f"wiring: {args.net} of {args.cell} in {args.netlist}")
    for other, farads in split.items():
        print(f"{args.net.lower()}_to_{other.lower()}_ff = {farads * 1e15:.2f}")
    print(f"{args.net.lower()}_total_ff = {sum(split.values()) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
