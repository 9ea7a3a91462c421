import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402


def test_figures_are_read_with_repeats():
    text = "ngspice noise\nhd3_dbc = -48.5\nlevel_mv = 161\nhd3_dbc = -44.25\nnot a figure = here\n"
    assert crossings.parse_figures(text) == {"hd3_dbc": [-48.5, -44.25], "level_mv": [161.0]}


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("hd3_dbc = failed\n")


def test_table_shows_range_absence_and_failure():
    results = {("lobuf", "a"): ({"hd3_dbc": [-48.0, -44.0]}, ""), ("lobuf", "b"): ({}, "no figures (signoff sim exit 1)")}
    text = crossings.table(results, ["lobuf"], ["a", "b"])
    assert "| hd3_dbc | -48 to -44 | absent |" in text
    assert "b: no figures (signoff sim exit 1)" in text


def test_committed_crossings_leave_the_corners_alone():
    names = crossings.crossings()
    assert len(names) == 4
    assert not set(names) & {"tt", "ss_hot", "ss_cold", "ff_cold"}
