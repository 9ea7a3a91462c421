import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402
import tx  # noqa: E402
from tables import write  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
WANTED_VOLTS = 0.2


def tone(time, bin, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * bin * spectrum.BASEBAND_HZ * time + phase)


def single_sideband(time, q_sign=1.0, scale=1.0, spurs=()):
    """Differential output of an I/Q upconverter with a -30 dBc image and a -25 dBc carrier, plus any spurs."""
    image = 10 ** (-30 / 20)
    carrier = 10 ** (-25 / 20)
    baseband = 2 * np.pi * spectrum.BASEBAND_HZ * time
    rf = 2 * np.pi * spectrum.CARRIER * spectrum.BASEBAND_HZ * time
    upper = np.cos(rf) * np.cos(baseband) - q_sign * np.sin(rf) * np.sin(baseband)
    lower = np.cos(rf) * np.cos(baseband) + q_sign * np.sin(rf) * np.sin(baseband)
    wave = WANTED_VOLTS * (upper + image * lower + carrier * np.cos(rf + 0.3))
    for bin, level_dbc in spurs:
        wave += tone(time, bin, WANTED_VOLTS * 10 ** (level_dbc / 20), 1.1)
    return scale * wave


def table(wave, periods=3, points=spectrum.POINTS, extra=None):
    """A transient record of several periods, sampled on a grid finer than the analysis grid."""
    time = np.arange(periods * points * 2) * (PERIOD / (points * 2))
    output = wave(time)
    columns = {"time": time, "out_p": output / 2, "out_n": -output / 2}
    columns.update(extra(time) if extra else {})
    return columns


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "tx.py"), str(path)], capture_output=True, text=True)


def test_known_single_sideband():
    figures = tx.figures(table(lambda time: single_sideband(time, spurs=[(spectrum.COUNTER_IM3, -42.0)])))
    wanted_dbm = 10 * math.log10(WANTED_VOLTS ** 2 / (2 * spectrum.LOAD_OHM) / 1e-3)
    assert figures["sideband_dbm"] == pytest.approx(wanted_dbm, abs=0.1)
    assert figures["irr_db"] == pytest.approx(30.0, abs=0.1)
    assert figures["carrier_dbc"] == pytest.approx(-25.0, abs=0.1)
    assert figures["cim3_dbc"] == pytest.approx(-42.0, abs=0.1)
    assert figures["purity_db"] == pytest.approx(25.0, abs=0.1)


def test_swapped_q_reads_the_other_sideband():
    figures = tx.figures(table(lambda time: single_sideband(time, q_sign=-1.0)))
    assert figures["irr_db"] == pytest.approx(-30.0, abs=0.1)


def test_half_amplitude_reads_six_db_lower():
    full = tx.figures(table(single_sideband))
    half = tx.figures(table(lambda time: single_sideband(time, scale=0.5)))
    assert full["sideband_dbm"] - half["sideband_dbm"] == pytest.approx(6.02, abs=0.05)
    assert half["irr_db"] == pytest.approx(full["irr_db"], abs=0.01)


@pytest.mark.parametrize("spurs", [[(123, -35.0), (133, -22.0)], [(123, -22.0), (133, -35.0)]])
def test_purity_takes_the_strongest_spur_in_either_order(spurs):
    def wave(time):
        baseband = 2 * np.pi * spectrum.BASEBAND_HZ * time
        rf = 2 * np.pi * spectrum.CARRIER * spectrum.BASEBAND_HZ * time
        ssb = WANTED_VOLTS * (np.cos(rf) * np.cos(baseband) - np.sin(rf) * np.sin(baseband))
        return ssb + sum(tone(time, bin, WANTED_VOLTS * 10 ** (level / 20)) for bin, level in spurs) + 1e-6 * np.cos(rf)
    assert tx.figures(table(wave))["purity_db"] == pytest.approx(22.0, abs=0.1)


def test_supply_current_and_design_figures():
    def extra(time):
        gate = 0.03 * np.cos(2 * np.pi * spectrum.IF_LINE * spectrum.BASEBAND_HZ * time) + 1.05
        node = 0.07 * np.sin(2 * np.pi * spectrum.IF_LINE * spectrum.BASEBAND_HZ * time) + 0.6
        return {"idd": np.full_like(time, 0.0215), "mix2_dc": np.full_like(time, 0.0112), "gate_if": gate,
                "node_if": node}
    figures = tx.figures(table(single_sideband, extra=extra))
    assert figures["idd_ma"] == pytest.approx(21.5, abs=0.01)
    assert figures["if_gate_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures["if_node_mv"] == pytest.approx(70.0, abs=0.05)
    assert figures["load_ratio"] == pytest.approx(WANTED_VOLTS / spectrum.LOAD_OHM / 0.0112, rel=0.01)


def test_command_prints_figures(tmp_path):
    done = run(write(tmp_path / "tx.dat", table(single_sideband)))
    assert done.returncode == 0, done.stderr
    assert "irr_db = 30.0" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.dat")
    assert done.returncode != 0 and " = " not in done.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "tx.dat"
    path.write_text("")
    done = run(path)
    assert done.returncode != 0 and " = " not in done.stdout


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "tx.dat", table(single_sideband))
    lines = path.read_text().split("\n")
    lines[500] = "1.0e-08 nan? timestep too small"
    path.write_text("\n".join(lines))
    done = run(path)
    assert done.returncode != 0 and " = " not in done.stdout


def test_short_record_fails(tmp_path):
    columns = table(single_sideband, periods=1)
    short = {name: values[: len(values) // 2] for name, values in columns.items()}
    done = run(write(tmp_path / "tx.dat", short))
    assert done.returncode != 0 and " = " not in done.stdout


def test_missing_column_fails(tmp_path):
    columns = table(single_sideband)
    del columns["out_n"]
    done = run(write(tmp_path / "tx.dat", columns))
    assert done.returncode != 0 and " = " not in done.stdout
