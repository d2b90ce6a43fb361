"""Netlist instance name tests"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "spice").glob("*.spice"))


def repeated_instances(text):
    """Instance names given twice within one subcircuit, as (subcircuit, name) pairs."""
    repeated = []
    subcircuit, seen = None, set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*+$":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit, seen = words[1], set()
        elif keyword.startswith(".ends"):
            subcircuit, seen = None, set()
        elif not keyword.startswith("."):
            name = words[0].upper()
            if name in seen:
                repeated.append((subcircuit, name))
            seen.add(name)
    return repeated


def test_a_repeated_name_is_found():
    text = ".subckt one A B\nXR1 A B VSS res\nxr1 A B VSS nfet\n.ends\n.subckt two A B\nXR1 A B VSS res\n.ends\n"
    assert repeated_instances(text) == [("one", "XR1")]


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_instance_names_are_unique_in_each_subcircuit(netlist):
    print(f"reading {netlist.relative_to(ROOT)}")
    assert repeated_instances(netlist.read_text()) == []
