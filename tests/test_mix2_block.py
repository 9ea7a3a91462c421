import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mix2_block  # noqa: E402
import spectrum  # noqa: E402

LOG = """@n.xmix2.xmt1.nsg13_lv_nmos[ids] = 3.000000e-03
@n.xmix2.xmt1.nsg13_lv_nmos[gm] = 3.000000e-02
@n.xmix2.xmu1.nsg13_lv_nmos[gm] = 1.500000e-02
zt_re = 6.000000e+01
zt_im = -8.000000e+01
"""


def test_square_law_current_by_hand():
    # C' = 2 * 3 mA / 30 mS = 0.2 V; a cell steers 15 mS * 0.1 V * 0.2 V / 0.2 V = 1.5 mA, a quarter of it per cell
    # reaches the wanted line as differential-mode current, and two cells add
    assert mix2_block.square_law_current(3e-3, 30e-3, 15e-3, 0.1, 0.2) == pytest.approx(0.75e-3)


def test_current_doubles_with_either_drive():
    base = mix2_block.square_law_current(3e-3, 30e-3, 15e-3, 0.1, 0.2)
    assert mix2_block.square_law_current(3e-3, 30e-3, 15e-3, 0.2, 0.2) == pytest.approx(2 * base)
    assert mix2_block.square_law_current(3e-3, 30e-3, 15e-3, 0.1, 0.4) == pytest.approx(2 * base)


def test_log_is_read():
    found = mix2_block.read_log(LOG)
    assert found["tail_current"] == pytest.approx(3e-3)
    assert abs(complex(found["zt_re"], found["zt_im"])) == pytest.approx(100.0)


def test_incomplete_or_garbled_log_fails():
    with pytest.raises(spectrum.DataError):
        mix2_block.read_log(LOG.replace("zt_im", "zt_xx"))
    with pytest.raises(spectrum.DataError):
        mix2_block.read_log(LOG.replace("1.500000e-02", "failed"))
    with pytest.raises(spectrum.DataError):
        mix2_block.read_log(LOG.replace("3.000000e-03", "-3.000000e-03"))
