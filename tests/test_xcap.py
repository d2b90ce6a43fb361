"""X capacitance bench tests"""

import math

import pytest

from aurim import xcap

VDD = 1.8


def write(path, text):
    path.write_text(text)
    return path.read_text()


# Views of the netlist

NETLIST = """* The cells of bench xcap
* aurim_mirror, extracted by Magic
.subckt aurim_mirror SENSE OUT TRACK VCASN CLAMP VSS
C0 OUT VSS 1f
.ends aurim_mirror

* AURIM PMOS fold
.subckt aurim_fold X LOAD VCASP PD_B VBP HOLD VDDA VSS
C0 X VSS 1f
.ends
* aurim_load, Extracted by Magic

.SUBCKT aurim_load TOP VSS
R0 TOP VSS 1k
.ends
"""


def test_views_follow_the_comment_above_each_subcircuit(tmp_path):
    text = write(tmp_path / "cells.spice", NETLIST)
    print("reading the views of three subcircuits")
    assert xcap.cell_views(text) == {"aurim_mirror": "extracted", "aurim_fold": "schematic", "aurim_load": "extracted"}


def test_an_extracted_neighbour_does_not_mark_the_next(tmp_path):
    text = write(tmp_path / "cells.spice", "* aurim_mirror, extracted by Magic\n.subckt aurim_mirror A B\n"
                                           "R0 A B 1\n.subckt aurim_fold A B\n.ends\n")
    assert xcap.cell_views(text) == {"aurim_mirror": "extracted", "aurim_fold": "schematic"}


def test_no_subcircuit_gives_no_views(tmp_path):
    assert xcap.cell_views(write(tmp_path / "cells.spice", "* empty\nR0 a 0 1k\n")) == {}


# Route estimate

OPEN = """* open chain
.subckt other X VSS
CWX X VSS 99f
.ends
.subckt aurim_open IIN OUT X VSS
Xfold X VSS aurim_fold
CWX X VSS 40f  $ estimated route
.ends
"""


def test_route_is_read_from_its_own_subcircuit(tmp_path):
    text = write(tmp_path / "open.spice", OPEN)
    print("reading CWX of aurim_open beside another subcircuit's")
    assert xcap.route_capacitance(text) == pytest.approx(40e-15)
    assert xcap.route_capacitance(text, "other") == pytest.approx(99e-15)


def test_no_route_gives_none(tmp_path):
    text = write(tmp_path / "open.spice", ".subckt aurim_open X VSS\nXfold X VSS aurim_fold\n.ends\n")
    assert xcap.route_capacitance(text) is None


def test_route_on_another_net_is_refused(tmp_path):
    text = write(tmp_path / "open.spice", ".subckt aurim_open X VSS\nCWX OUT VSS 40f\n.ends\n")
    with pytest.raises(xcap.XcapError, match="CWX sits on OUT"):
        xcap.route_capacitance(text)


def test_missing_subcircuit_is_refused(tmp_path):
    text = write(tmp_path / "open.spice", OPEN)
    with pytest.raises(xcap.XcapError, match="no .subckt aurim_chain"):
        xcap.route_capacitance(text, "aurim_chain")


# Shares of the capacitance

def printed(**changes):
    """The figures of a healthy run at tt, with some replaced or removed (None)."""
    found = {
        "x_free_v": 0.7705, "x_held_v": 0.7705, "vcasn_v": 0.77, "iin_ua": 100.0, "array_ua": 46.58,
        "copy_diode_ua": 46.58, "copy_pb_drop_v": 0.3157, "copy_pb_held_drop_v": 0.3157,
        "array_1mhz_ff": 163.0, "fold_1mhz_ff": 5.8, "array_20mhz_ff": 229.0, "fold_20mhz_ff": 5.8,
    }
    for name, value in changes.items():
        if value is None:
            found.pop(name)
        else:
            found[name] = value
    return found


def test_shares_add_up():
    print("adding the array's, the fold's and the route's shares")
    result = xcap.shares(printed(), 40e-15, VDD)
    assert set(result) == {"1mhz", "20mhz"}
    assert result["1mhz"]["route"] == pytest.approx(40.0)
    assert result["1mhz"]["before_route"] == pytest.approx(168.8)
    assert result["1mhz"]["total"] == pytest.approx(208.8)
    assert result["20mhz"]["total"] == pytest.approx(274.8)


def test_figures_are_read_from_the_output():
    output = "x_free_v = 0.770462\nNote: op\narray_1mhz_ff = 1.63079e+02\nvcasn_v = garbled\n"
    assert xcap.figures(output) == {"x_free_v": pytest.approx(0.770462), "array_1mhz_ff": pytest.approx(163.079)}


@pytest.mark.parametrize("changes, reason", [
    ({"copy_diode_ua": None}, "printed no copy_diode_ua"),
    ({"copy_pb_held_drop_v": None}, "printed no copy_pb_held_drop_v"),
    ({"fold_20mhz_ff": None}, "no shares at 20 MHz"),
    ({"x_held_v": 0.80}, "not at its free level"),
    ({"x_free_v": 1.7, "x_held_v": 1.7}, "no running chain"),
    ({"vcasn_v": 0.0}, "no running chain"),
    ({"array_ua": 0.0}, "no running chain"),
    ({"copy_pb_drop_v": 0.0, "copy_pb_held_drop_v": 0.0}, "the hold found no PB"),
    ({"copy_pb_held_drop_v": 0.30}, "not at its free"),
    ({"copy_diode_ua": 40.0}, "not the array's"),
    ({"array_1mhz_ff": math.nan}, "not finite"),
])
def test_shares_refuse_a_run_they_cannot_use(changes, reason):
    print(f"replacing {', '.join(changes)}")
    with pytest.raises(xcap.XcapError, match=reason):
        xcap.shares(printed(**changes), 40e-15, VDD)
