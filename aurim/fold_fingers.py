"""Fold finger table."""

from collections import namedtuple

WIDTH = 25.0
LENGTH = 1.75
DRAINS = {"D": "PA", "O": "PB", "DUMMY": "VDDA"}

# Each row's active fingers from left to right, D on the diode side (PA) and O on the output side (PB).
# The pattern is its own mirror image and the two middle rows swap the sides, so the two sides share
# their first and second moments along x, y and both diagonals, and their third along x.
ROW_SIDES = (
    "DOODODDOODDODOOD",
    "ODDODOODDOODODDO",
    "ODDODOODDOODODDO",
    "DOODODDOODDODOOD",
)
ROWS = len(ROW_SIDES)
COLUMNS = len(ROW_SIDES[0]) + 2

Finger = namedtuple("Finger", "name side drain row column")


def finger_name(side, row, column):
    """Instance name in netlist and layout, such as XMD_r0c3, XMO_r1c5 or XDUMMY_r2c0."""
    kind = "DUMMY" if side == "DUMMY" else f"M{side}"
    return f"X{kind}_r{row}c{column}"


def fingers():
    """Every drawn finger in netlist order: the active fingers row by row, then the dummies."""
    active = []
    for row, sides in enumerate(ROW_SIDES):
        for column, side in enumerate(sides, start=1):
            active.append(Finger(finger_name(side, row, column), side, DRAINS[side], row, column))
    dummies = [Finger(finger_name("DUMMY", row, column), "DUMMY", "VDDA", row, column)
               for row in range(ROWS) for column in (0, COLUMNS - 1)]
    return active + dummies


def placement(finger):
    """Slot (column, row) at which the layout draws a finger."""
    return finger.column, finger.row


def moments(slots):
    """Count, first moments along x and y, and second moments along x, y and both diagonals."""
    count = len(slots)
    first = {"x": sum(x for x, _ in slots) / count, "y": sum(y for _, y in slots) / count}
    root = 0.5 ** 0.5
    axes = {"x": (1, 0), "y": (0, 1), "diagonal": (root, root), "antidiagonal": (root, -root)}
    second = {name: sum((x * ax + y * ay) ** 2 for x, y in slots) / count for name, (ax, ay) in axes.items()}
    return count, first, second


def pattern_slots(side):
    """Slots of one side in the row pattern, in finger pitches about the middle of the active fingers."""
    middle_x = (COLUMNS - 1) / 2
    middle_y = (ROWS - 1) / 2
    return [(column - middle_x, row - middle_y) for row, sides in enumerate(ROW_SIDES)
            for column, letter in enumerate(sides, start=1) if letter == side]


def check(limit=1e-9):
    """Raise unless the row pattern gives both sides the same count and first and second moments."""
    every = [placement(finger) for finger in fingers()]
    if len(set(every)) != len(every):
        raise ValueError("two fingers share a slot")
    if any(len(sides) != COLUMNS - 2 or set(sides) - {"D", "O"} for sides in ROW_SIDES):
        raise ValueError(f"each row must hold {COLUMNS - 2} fingers, each D or O")

    diode_count, diode_first, diode_second = moments(pattern_slots("D"))
    output_count, output_first, output_second = moments(pattern_slots("O"))
    if diode_count != output_count:
        raise ValueError(f"the diode side has {diode_count} fingers and the output side {output_count}")
    report = {}
    for axis in diode_first:
        if abs(diode_first[axis] - output_first[axis]) > limit:
            raise ValueError(f"the sides' centroids differ by {diode_first[axis] - output_first[axis]:.3f} pitches along {axis}")
    for axis in diode_second:
        report[axis] = output_second[axis] - diode_second[axis]
        if abs(report[axis]) > limit:
            raise ValueError(f"the sides' second moments differ by {report[axis]:.3f} pitch^2 along {axis}")
    return {"fingers_a_side": diode_count, "diode_first": diode_first, "output_first": output_first,
            "second_difference": report}


if __name__ == "__main__":
    for name, value in check().items():
        print(name, value)
