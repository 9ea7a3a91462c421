import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import decks  # noqa: E402
import loopgain  # noqa: E402

CELLS = ["bias", "lobuf", "bbgm", "mix1", "mix2_in", "mix2", "coil", "tank"]


def header(folder, supply="1.08"):
    path = folder / "header.spice"
    lines = ["* ss_hot", ".temp 85", f".param vdd={supply}" if supply else ".param other=1"]
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist():
    text = "\n".join((ROOT / "design" / f"{cell}.spice").read_text() for cell in CELLS)
    return "\n".join(line for line in text.split("\n") if not re.match(r"\s*\.include\b", line, re.I))


def test_corner_supply_follows_the_bench_supply_in_every_loop_deck(tmp_path):
    deck = loopgain.deck(netlist(), header(tmp_path), "crest", 0.1)
    supplies = re.findall(r"(?im)^\.param\b.*\bvdd=(\S+)", deck)
    assert supplies[0] == "1.2"
    assert supplies[-1] == "1.08"


def test_header_without_supply_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.corner_parameters(header(tmp_path, supply=None))
    with pytest.raises(decks.DeckError):
        loopgain.deck(netlist(), header(tmp_path, supply=None))


def test_continuation_lines_join():
    assert decks.logical_lines("a b\n+ c\nd") == ["a b  c", "d"]


def test_top_cell_needs_its_end(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt modulator vdd vss\nx1 a b c\n")
    with pytest.raises(decks.DeckError):
        decks.top_cell(path)
    path.write_text(".subckt modulator vdd vss\nx1 a b c\n.ends modulator\n")
    assert decks.top_cell(path).endswith(".ends modulator")
