import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch  # noqa: E402
import notes  # noqa: E402


def test_sample_is_read():
    text = "sideband_dbm = -10.2\nirr_db = 31.5000\ncarrier_dbc = -40.1000\n"
    assert mismatch.read_sample(text) == {"irr_db": 31.5, "carrier_dbc": -40.1}


def test_missing_or_garbled_sample_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_sample("irr_db = 31.5\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_sample("irr_db = 31.5\ncarrier_dbc = nan?\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_either_order(order):
    values = {order[0]: {"irr_db": 30.0, "carrier_dbc": -27.0}, order[1]: {"irr_db": 26.0, "carrier_dbc": -35.0}}
    (image_seed, image), (carrier_seed, carrier) = mismatch.worst(values)
    assert (image_seed, image) == (order[1], 26.0)
    assert (carrier_seed, carrier) == (order[0], -27.0)


def test_section_replaces_only_its_markers():
    text = f"before\n{mismatch.START}\nold\n{mismatch.END}\nafter\n"
    new = notes.replace_section(text, mismatch.section({1: {"irr_db": 24.0, "carrier_dbc": -26.0}}), mismatch.START,
                                mismatch.END)
    assert new.startswith("before\n") and new.endswith("\nafter\n") and "old" not in new
    assert "| 24.00 | 1 | 1 under 25 |" in new
    with pytest.raises(notes.NotesError):
        notes.replace_section("no markers", "x", mismatch.START, mismatch.END)


def test_absent_run_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.collect(tmp_path, 3)
