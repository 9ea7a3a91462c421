import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import lobuf  # noqa: E402
import spectrum  # noqa: E402
from tables import write  # noqa: E402

SCRIPT = ROOT / "tools" / "lobuf.py"
LO_HZ = 1.2e9


def table(level=0.16, hd3_i=-50.0, hd3_q=-60.0, gain_q=1.0, lag_deg=90.0, idd=6e-3, third_turn=1.0):
    """Outputs around 0.7 V; Q lags I by lag_deg and carries gain_q times its level. The third harmonics turn
    backward, or forward with third_turn = -1."""
    time = np.linspace(0, 60e-9, 24001)
    phase = 2 * np.pi * LO_HZ * time
    third_i = level * 10 ** (hd3_i / 20)
    third_q = gain_q * level * 10 ** (hd3_q / 20)
    lag = math.radians(lag_deg)
    in_phase = level * np.cos(phase) + third_i * np.cos(3 * phase)
    quadrature = gain_q * level * np.cos(phase - lag) + third_turn * third_q * np.cos(3 * (phase - lag))
    return {"time": time, "loi_p": 0.7 + in_phase, "loi_n": 0.7 - in_phase, "loq_p": 0.7 + quadrature,
            "loq_n": 0.7 - quadrature, "idd": np.full_like(time, idd)}


def test_known_answer():
    found = lobuf.figures(table(gain_q=0.98, lag_deg=91.0))
    assert found["level_mv"] == pytest.approx(0.5 * (160 + 0.98 * 160), rel=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert found["iq_amplitude_pct"] == pytest.approx(100 * (1 / 0.98 - 1), abs=0.01)
    assert found["iq_phase_deg"] == pytest.approx(1.0, abs=0.01)
    assert found["idd_ma"] == pytest.approx(6.0)


def test_phase_error_has_a_sign():
    assert lobuf.figures(table(lag_deg=88.0))["iq_phase_deg"] == pytest.approx(-2.0, abs=0.01)


def test_worst_third_harmonic_in_either_order():
    assert lobuf.figures(table(hd3_i=-50.0, hd3_q=-58.0))["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert lobuf.figures(table(hd3_i=-58.0, hd3_q=-50.0))["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_backward_third_harmonic_known_answer():
    assert lobuf.figures(table(hd3_i=-50.0, hd3_q=-50.0))["hd3_backward_dbc"] == pytest.approx(-50.0, abs=0.01)


@pytest.mark.parametrize("levels", [(-50.0, -60.0), (-60.0, -50.0)])
def test_backward_third_harmonic_averages_unequal_rails(levels):
    expected = 20 * math.log10((10 ** (-50 / 20) + 10 ** (-60 / 20)) / 2)
    found = lobuf.figures(table(hd3_i=levels[0], hd3_q=levels[1]))
    assert found["hd3_backward_dbc"] == pytest.approx(expected, abs=0.01)


def test_forward_third_harmonic_is_not_counted():
    found = lobuf.figures(table(hd3_i=-40.0, hd3_q=-40.0, third_turn=-1.0))
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["hd3_backward_dbc"] < -90.0


def test_swapped_rotation_fails():
    with pytest.raises(spectrum.DataError):
        lobuf.figures(table(lag_deg=-90.0))


def test_script_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(write(tmp_path / "lobuf.dat", table()))],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-50.0, abs=0.05)
    assert float(printed["level_mv"]) == pytest.approx(160.0, rel=1e-3)


def test_dead_output_fails():
    columns = table()
    columns["loq_p"] = columns["loq_n"] = np.full_like(columns["time"], 0.7)
    with pytest.raises(spectrum.DataError):
        lobuf.figures(columns)


def test_missing_column_or_file_or_garbage_fails(tmp_path):
    columns = table()
    del columns["idd"]
    for path in (write(tmp_path / "short.dat", columns), tmp_path / "absent.dat"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        assert done.returncode != 0 and "=" not in done.stdout
    (tmp_path / "garbled.dat").write_text("time loi_p loi_n loq_p loq_n idd\n0 0.7 0.7 nan 0.7\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "garbled.dat")], capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout
