import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bbgm  # noqa: E402
import spectrum  # noqa: E402
from tables import write  # noqa: E402

SCRIPT = ROOT / "tools" / "bbgm.py"
BASEBAND_HZ = 18.75e6


def table(level=0.08, hd3_i=-60.0, hd3_q=-70.0, offset_i=2e-3, offset_q=-1e-3):
    """Inputs at 0.8 V +- 0.1 V (I leads Q by 90 degrees) and outputs around 0.85 V.

    Each tail's margin is 100 mV plus 50 mV times its input's rise above 0.7 V, so at its input trough it reads
    100 mV, and anywhere else more.
    """
    time = np.linspace(0, 60e-9, 12001)
    phase = 2 * np.pi * BASEBAND_HZ * time
    columns = {"time": time}
    inputs = {"bb_ip": 0.8 + 0.1 * np.cos(phase), "bb_in": 0.8 - 0.1 * np.cos(phase),
              "bb_qp": 0.8 + 0.1 * np.sin(phase), "bb_qn": 0.8 - 0.1 * np.sin(phase)}
    columns.update(inputs)
    for (plus, minus), wave, third, offset in ((("bbi_p", "bbi_n"), np.cos(phase), hd3_i, offset_i),
                                               (("bbq_p", "bbq_n"), np.sin(phase), hd3_q, offset_q)):
        signal = level * wave + level * 10 ** (third / 20) * np.cos(3 * np.arccos(np.clip(wave, -1, 1)))
        columns[plus] = 0.85 + signal + offset / 2
        columns[minus] = 0.85 - signal - offset / 2
    for tail, pin in bbgm.TAILS:
        columns[f"margin_{tail}"] = 0.1 + 0.5 * (inputs[pin] - 0.7)
    return columns


def test_known_answer():
    found = bbgm.figures(table())
    assert found["level_mv"] == pytest.approx(80.0, rel=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["offset_mv"] == pytest.approx(2.0, abs=1e-3)
    for tail, _ in bbgm.TAILS:
        assert found[f"tail_{tail}_margin_mv"] == pytest.approx(100.0, abs=0.1)


def test_worst_in_either_order():
    assert bbgm.figures(table(hd3_i=-70.0, hd3_q=-55.0))["hd3_dbc"] == pytest.approx(-55.0, abs=0.05)
    assert bbgm.figures(table(hd3_i=-55.0, hd3_q=-70.0))["hd3_dbc"] == pytest.approx(-55.0, abs=0.05)
    assert bbgm.figures(table(offset_i=1e-3, offset_q=-3e-3))["offset_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert bbgm.figures(table(offset_i=-3e-3, offset_q=1e-3))["offset_mv"] == pytest.approx(-3.0, abs=1e-3)


def test_margin_is_read_at_its_own_trough():
    columns = table()
    columns["margin_qn"] = columns["margin_qn"] - 0.03
    found = bbgm.figures(columns)
    assert found["tail_qn_margin_mv"] == pytest.approx(70.0, abs=0.1)
    assert found["tail_qp_margin_mv"] == pytest.approx(100.0, abs=0.1)


def test_script_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "bbgm.dat", table()))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-60.0, abs=0.05)


def test_missing_column_or_file_or_garbage_fails(tmp_path):
    columns = table()
    del columns["margin_in"]
    (tmp_path / "garbled.dat").write_text("time bb_ip bbi_p\n0 0.8 0.85\n1e-9 0.8\n")
    for path in (write(tmp_path / "short.dat", columns), tmp_path / "absent.dat", tmp_path / "garbled.dat"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        assert done.returncode != 0 and "=" not in done.stdout


def test_dead_output_fails():
    columns = table()
    columns["bbq_p"] = columns["bbq_n"] = np.full_like(columns["time"], 0.85)
    with pytest.raises(spectrum.DataError):
        bbgm.figures(columns)
