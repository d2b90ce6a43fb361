"""Block deck tests"""

from pathlib import Path
import re

import pytest

from aurim import decks

ROOT = Path(__file__).resolve().parents[1]


def test_block_deck(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("block title\n.include spice/aurim_fold.spice\n.include benches/lib/open.spice\n"
                      ".param iin=100u vforce=0.2\nR1 a 0 1k\n.end\n")
    text = decks.block_deck(source, "/run/header.spice", "/run/cells.spice", 5e-6)
    lines = text.splitlines()
    assert lines[:3] == ["block title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "spice/aurim_fold.spice" not in text
    assert f".include {ROOT / 'benches/lib/open.spice'}" in lines
    assert ".param iin=5e-06 vforce=0.2" in lines


def test_block_deck_needs_iin(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("block title\nR1 a 0 1k\n.end\n")
    with pytest.raises(decks.DeckError, match="0 .param lines with iin"):
        decks.block_deck(source, "h", "n", 1e-4)


def test_block_deck_takes_the_signoff_files():
    deck = decks.block_deck(ROOT / "benches/blocks/budget_unit.sp", "/run/header.spice", "/run/cells.spice", 50e-6)
    lines = deck.splitlines()
    assert lines[:3] == ["budget mirror unit", ".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(re.match(r"\.include spice/", line) for line in lines)
    assert ".param iin=5e-05" in lines
    assert f".include {ROOT / 'benches/lib/open.spice'}" in lines


def test_block_deck_needs_a_title(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text(".param iin=100u\n.end\n")
    with pytest.raises(decks.DeckError, match="has no title line"):
        decks.block_deck(source, "h", "n", 1e-4)


def test_run_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
    print("test: running ngspice on a deck with a missing vector")
    with pytest.raises(decks.DeckError, match="ngspice failed on .*broken.sp"):
        decks.run(deck, tmp_path / "broken.log")
    assert (tmp_path / "broken.log").is_file()


def test_block_deck_settings(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("bench title\n.param device_figures=0 level=1\nR1 a 0 1k\n.end\n")
    text = decks.block_deck(source, "h", "n", None, {"device_figures": 1})
    assert ".param device_figures=1 level=1" in text.splitlines()
    with pytest.raises(decks.DeckError, match="0 .param lines with missing, not 1"):
        decks.block_deck(source, "h", "n", None, {"missing": 1})


def test_with_schematic_swaps_one_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt aurim_fold X LOAD\nX0 LOAD X a b sky130_fd_pr__pfet_01v8\n.ends\n"
                       ".subckt aurim_load TOP VSS\nR1 TOP VSS 4.3k\n.ends\n")
    text = decks.with_schematic(netlist, ["aurim_fold"], tmp_path / "swapped.spice").read_text()
    assert "X0 LOAD X" not in text and "R1 TOP VSS 4.3k" in text
    assert text.count(".subckt aurim_fold ") == 1 and "XCD X VCASP PA VDDA" in text
