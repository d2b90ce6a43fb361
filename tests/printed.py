"""Helpers for the post-script tests"""

import numpy as np


def write(path, columns):
    """Write named columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    """Every 'name = number' line of a post script's output, as lists in printed order."""
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found
