"""Extracted wiring tests"""

from pathlib import Path

import pytest

from aurim import wiring

CASE = Path(__file__).parent / "cases" / "wiring_extracted.spice"
TEXT = CASE.read_text()


# Numbers

def test_values_take_their_suffixes():
    assert wiring.value("2.5e-14") == pytest.approx(25e-15)
    assert wiring.value("15f") == pytest.approx(15e-15)
    assert wiring.value("0.002p") == pytest.approx(2e-15)
    assert wiring.value("1.5meg") == pytest.approx(1.5e6)


def test_values_refuse_words():
    with pytest.raises(ValueError, match="not a SPICE number"):
        wiring.value("VSS")


# Coupling of one net

def test_out_split_by_net():
    print("reading OUT of aurim_mirror from", CASE.name)
    split = wiring.coupling(TEXT, "aurim_mirror", "OUT", ["VSS", "SENSE"])
    assert split["VSS"] == pytest.approx(40e-15)
    assert split["SENSE"] == pytest.approx(6e-15)
    assert split["rest"] == pytest.approx(4e-15)
    assert sum(split.values()) == pytest.approx(50e-15)


def test_other_subcircuit_is_left_out():
    split = wiring.coupling(TEXT, "other_cell", "OUT", ["VSS"])
    assert split == {"VSS": pytest.approx(1e-12), "rest": 0.0}


def test_missing_net_fails():
    with pytest.raises(ValueError, match="touches OUTPUT"):
        wiring.coupling(TEXT, "aurim_mirror", "OUTPUT", ["VSS", "SENSE"])


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt aurim_array"):
        wiring.coupling(TEXT, "aurim_array", "OUT", ["VSS"])


def test_short_capacitor_line_fails():
    with pytest.raises(ValueError, match="without two nets"):
        wiring.coupling(TEXT.replace("Cw7 TRACK VSS 1f", "Cw7 TRACK 1f"), "aurim_mirror", "OUT", ["VSS"])


# Command

def test_command_prints_figures(capsys):
    assert wiring.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "out_to_vss_ff = 40.00" in lines
    assert "out_to_sense_ff = 6.00" in lines
    assert "out_total_ff = 50.00" in lines


def test_command_fails_loudly_on_a_missing_file(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice")]) == 1
    assert "wiring:" in capsys.readouterr().err
