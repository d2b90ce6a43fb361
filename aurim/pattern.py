"""Ratio mirror slot pattern."""

# slot pitch units: x from -5 to 5, y from -1 to 1
COLUMNS = range(-5, 6)
ROWS = range(-1, 2)

OUTPUT_PAIRS = [(5, 0), (4, 1), (3, -1), (1, 1), (1, -1)]
HALF = (1, 0)
HALF_DUMMY = (-1, 0)
TRACK = (6, 0)


def slot_name(slot):
    """Slot as written in device and net names: (-5, 1) is m5p1."""
    x, y = slot
    return f"{'m' if x < 0 else 'p'}{abs(x)}{'m' if y < 0 else 'p'}{abs(y)}"


def middle_net(kind, slot):
    """Net between a stack's bottom and cascode devices, such as S_R_m5m1."""
    return f"S_{kind}_{slot_name(slot)}"


def row_lines(row):
    """Nets of a row's bottom and cascode gate lines, which run through every unit of the row."""
    return ("SENSE", "VCASN") if row in ROWS else ("VSS", "VSS")


def units():
    """Every drawn stack in netlist order: (kind, slot, drain net, width in units)."""
    slot_groups = groups()
    found = [("R", slot, "SENSE", 1.0) for slot in slot_groups["reference"]]
    found += [("H", slot_groups["half"][0], "SENSE", 0.5)]
    found += [("O", slot, "OUT", 1.0) for slot in slot_groups["output"]]
    found += [("T", TRACK, "TRACK", 1.0)]
    found += [("D", slot_groups["half_dummy"][0], "VSS", 0.5)]
    found += [("D", slot, "VSS", 1.0) for slot in ring()]
    return found


def mirrored(slot):
    return (-slot[0], -slot[1])


def groups():
    """Slots of each group inside the 3 x 11 pattern, as lists of (x, y)."""
    output = OUTPUT_PAIRS + [mirrored(slot) for slot in OUTPUT_PAIRS]
    taken = set(output) | {HALF, HALF_DUMMY}
    reference = [(x, y) for y in ROWS for x in COLUMNS if (x, y) not in taken]
    return {"output": output, "reference": reference, "half": [HALF], "half_dummy": [HALF_DUMMY]}


def ring():
    """Dummy ring slots around the pattern, less the tracking unit's slot."""
    slots = [(x, y) for y in (-2, 2) for x in range(-6, 7)]
    slots += [(x, y) for x in (-6, 6) for y in ROWS]
    return [slot for slot in slots if slot != TRACK]


def moments(slots, weight=1.0):
    """Weighted count, first and second moments of a group along x, y and both diagonals, in pitch units."""
    total = weight * len(slots)
    first = {
        "x": sum(weight * x for x, y in slots) / total,
        "y": sum(weight * y for x, y in slots) / total,
    }
    root = 0.5 ** 0.5
    axes = {"x": (1, 0), "y": (0, 1), "diagonal": (root, root), "antidiagonal": (root, -root)}
    second = {
        name: sum(weight * (x * ax + y * ay) ** 2 for x, y in slots) / total
        for name, (ax, ay) in axes.items()
    }
    return total, first, second


def check(limit=0.4):
    """Raise if the pattern's groups do not share their centroid or differ in second moment by more than limit."""
    slot_groups = groups()
    if len(slot_groups["output"]) != 10 or len(slot_groups["reference"]) != 21:
        raise ValueError(f"pattern has {len(slot_groups['output'])} output and {len(slot_groups['reference'])} reference units, not 10 and 21")
    every = [slot for group in slot_groups.values() for slot in group]
    if len(set(every)) != len(every) or len(every) != 33:
        raise ValueError("pattern slots overlap or leave a hole")

    # weigh the half unit with the reference side
    _, out_first, out_second = moments(slot_groups["output"])
    ref_slots = slot_groups["reference"]
    total = len(ref_slots) + 0.5
    ref_first = {axis: (sum(s[i] for s in ref_slots) + 0.5 * HALF[i]) / total for i, axis in enumerate("xy")}
    _, _, ref_second_units = moments(ref_slots)
    _, _, half_second = moments([HALF])
    ref_second = {axis: (ref_second_units[axis] * len(ref_slots) + 0.5 * half_second[axis]) / total for axis in ref_second_units}

    report = {}
    for axis in out_second:
        report[axis] = out_second[axis] - ref_second[axis]
        if abs(report[axis]) > limit:
            raise ValueError(f"second moments differ by {report[axis]:.3f} pitch^2 along {axis}")
    if abs(out_first["x"]) > 1e-12 or abs(out_first["y"]) > 1e-12:
        raise ValueError(f"output centroid is off centre: {out_first}")
    return {"output_first": out_first, "reference_first": ref_first, "second_difference": report}


if __name__ == "__main__":
    for name, value in check().items():
        print(name, value)
