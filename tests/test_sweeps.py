import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import decks  # noqa: E402
import notes  # noqa: E402
import sweeps  # noqa: E402


def write_run(root, bench, corner, parameter, value, text):
    folder = root / "spec" / bench / sweeps.folder_name(corner, parameter, value)
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_deck_value_reads_the_param_line():
    deck = "title\n.param rlo=450 alo=0.24 lo_node=0.16\n.csparam lo_node={lo_node}\n"
    assert decks.deck_parameter(deck, "lo_node") == 0.16
    assert decks.deck_parameter(deck, "alo") == 0.24


@pytest.mark.parametrize("deck", ["title\n.param alo=0.2\n", "title\n.param lo_node=1\n.param lo_node=2\n",
                                  "title\n.param lo_node={2*alo}\n"])
def test_deck_value_fails_when_absent_twice_or_computed(deck):
    with pytest.raises(decks.DeckError):
        decks.deck_parameter(deck, "lo_node")


def test_values_scale_the_nominal():
    assert sweeps.values_of(0.16, (1.0, 1.35, 1.5)) == [0.16, 0.216, 0.24]


def test_collect_and_table_keep_each_corner_and_value_apart(tmp_path):
    corners = ("tt", "ss_hot")
    for corner, base in (("tt", -20.0), ("ss_hot", -22.5)):
        for value, gain in ((0.2, 0.0), (0.3, 3.5)):
            write_run(tmp_path, "mix2_block", corner, "alo", value,
                      f"sideband_dbm = {base + gain}\nirr_db = {37 - gain}\n")
    found = sweeps.collect(tmp_path, "mix2_block", "alo", [0.2, 0.3], corners)
    assert found["ss_hot", 0.3]["sideband_dbm"] == pytest.approx(-19.0)
    assert found["tt", 0.2]["irr_db"] == pytest.approx(37.0)
    text = sweeps.table("mix2_block", "alo", [0.2, 0.3], (1.0, 1.5), ("sideband_dbm", "irr_db"), found, corners)
    assert "| sideband_dbm, 1.5 times (0.3) | -16.5 | -19 |" in text
    assert "| irr_db, 1 times (0.2) | 37 | 37 |" in text


def test_missing_run_or_figure_fails(tmp_path):
    write_run(tmp_path, "mix1", "tt", "lo_node", 0.16, "cim3_dbc = -44.3\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.collect(tmp_path, "mix1", "lo_node", [0.16, 0.216], ("tt",))
    found = sweeps.collect(tmp_path, "mix1", "lo_node", [0.16], ("tt",))
    with pytest.raises(sweeps.SweepError):
        sweeps.table("mix1", "lo_node", [0.16], (1.0,), ("cim3_dbc", "gate_lo_mv"), found, ("tt",))


@pytest.mark.parametrize("printed", ["cim3_dbc = nan-ish\n", "cim3_dbc = nan\n"])
def test_garbled_figure_fails(tmp_path, printed):
    write_run(tmp_path, "mix1", "tt", "lo_node", 0.16, printed)
    with pytest.raises(sweeps.SweepError):
        sweeps.collect(tmp_path, "mix1", "lo_node", [0.16], ("tt",))


def test_section_must_appear_once():
    text = f"a\n{sweeps.START}\nold\n{sweeps.END}\nb\n"
    assert notes.replace_section(text, "new", sweeps.START, sweeps.END) == "a\nnew\nb\n"
    with pytest.raises(notes.NotesError):
        notes.replace_section("a\nb\n", "new", sweeps.START, sweeps.END)
    with pytest.raises(notes.NotesError):
        notes.replace_section(text + text, "new", sweeps.START, sweeps.END)
