import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bias  # noqa: E402
import spectrum  # noqa: E402
from tables import write  # noqa: E402

SCRIPT = ROOT / "tools" / "bias.py"


def table(ib_lo=45e-6, ib_bb=100e-6, ib_m1=25e-6, core=49e-6, idd=470e-6):
    """A run of 10 us whose currents start at zero and hold their final values from 2 us on."""
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.clip(time / 2e-6, 0, 1)
    design = np.full_like(time, 50e-6)
    return {"time": time, "ib_lo": ib_lo * ramp, "ib_bb": ib_bb * ramp, "ib_m1": ib_m1 * ramp, "core": core * ramp,
            "idd": idd * ramp, "design_lo": design, "design_bb": design, "design_m1": design}


def test_known_answer():
    found = bias.figures(table())
    assert found["ib_lo_ua"] == pytest.approx(45.0)
    assert found["ib_lo_ratio"] == pytest.approx(0.9)
    assert found["ib_bb_ratio"] == pytest.approx(2.0)
    assert found["ib_m1_ratio"] == pytest.approx(0.5)
    assert found["core_ua"] == pytest.approx(49.0)
    assert found["idd_ua"] == pytest.approx(470.0)


def test_only_the_end_of_the_run_counts():
    columns = table()
    columns["ib_lo"][columns["time"] < 8e-6] = 1e-3
    assert bias.figures(columns)["ib_lo_ua"] == pytest.approx(45.0)


def test_script_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "bias.dat", table()))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "ib_bb_ratio = 2.0000" in done.stdout


def test_short_run_or_missing_column_fails():
    columns = table()
    short = {name: values[:10] for name, values in columns.items()}
    with pytest.raises(spectrum.DataError):
        bias.figures(short)
    del columns["design_bb"]
    with pytest.raises(spectrum.DataError):
        bias.figures(columns)


def test_zero_design_fails():
    columns = table()
    columns["design_m1"] = np.zeros_like(columns["time"])
    with pytest.raises(spectrum.DataError):
        bias.figures(columns)


def test_missing_or_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.dat").write_text("time ib_lo ib_bb\n0 1e-6 x\n")
    for path in (tmp_path / "absent.dat", tmp_path / "garbled.dat"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        assert done.returncode != 0 and "=" not in done.stdout
