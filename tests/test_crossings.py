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
    results = {("lobuf", "a"): ({"hd3_dbc": [-48.0, -44.0]}, "", ["lobuf_hd3 -44 dBc (at most -46)"]),
               ("lobuf", "b"): ({}, "no figures (signoff sim exit 1)", [])}
    text = crossings.table(results, ["lobuf"], ["a", "b"])
    assert "| hd3_dbc | -48 to -44 | absent |" in text
    assert "Rows missed: lobuf_hd3 -44 dBc (at most -46) at a." in text
    assert "b: no figures (signoff sim exit 1)" in text


def test_missed_rows_are_read_from_the_printout():
    text = ("row bias_lo_current, missed on the schematic: 0.7958 (at least 0.8, at most 1.2) at fast_wcs\n"
            "row bias_bb_current, met on the schematic: 0.85 (at least 0.8, at most 1.2) at fast_wcs\n"
            "row bbgm_hd3, missed on the schematic: -31.8643 dBc (at most -50) at fast_wcs\n")
    assert crossings.missed_rows(text) == ["bias_lo_current 0.7958 (at least 0.8, at most 1.2)",
                                          "bbgm_hd3 -31.8643 dBc (at most -50)"]
    assert crossings.missed_rows("row lobuf_hd3, met on the schematic: -55 dBc (at most -46) at slow_cold\n") == []


def test_committed_crossings_leave_the_corners_alone():
    names = crossings.crossings()
    assert len(names) == 4
    assert not set(names) & {"tt", "ss_hot", "ss_cold", "ff_cold"}
