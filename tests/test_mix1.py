import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mix1  # noqa: E402
import spectrum  # noqa: E402
from tables import write  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
POINTS = 2 * spectrum.POINTS
SIDE_VOLTS = 0.06
COMMON_MODE = 0.7
DC_CURRENT = 0.5e-3
MARGINS = {"quad": 0.15, "tail": 0.1, "source": 0.2}


def phase(time, bin):
    return 2 * np.pi * bin * spectrum.BASEBAND_HZ * time


def record(levels=(1.0, 1.0, 1.0, 1.0), image_dbc=-40.0, cim3_dbc=-45.0, q_sign=1.0, swings=None, periods=3):
    """A transient record of the first stage: a quadrature IF at bin 65 with a line at +63 and +61, each IF node
    scaled by its entry of levels, a mirror line at -63 that must not be read as the image, and quad currents
    that swing by the given fractions of their DC current."""
    time = np.arange(periods * POINTS) * (PERIOD / POINTS)
    image = 10 ** (image_dbc / 20)
    cim3 = 10 ** (cim3_dbc / 20)
    in_phase = np.cos(phase(time, 65)) + image * np.cos(phase(time, 63)) + cim3 * np.cos(phase(time, 61))
    in_phase += 0.1 * np.cos(phase(time, -63))
    quadrature = q_sign * (np.sin(phase(time, 65)) + image * np.sin(phase(time, 63)) + cim3 * np.sin(phase(time, 61)))
    quadrature += q_sign * 0.1 * np.sin(phase(time, -63))
    columns = {"time": time}
    for name, level, wave, sign in (("ifi_p", levels[0], in_phase, 1), ("ifi_n", levels[1], in_phase, -1),
                                    ("ifq_p", levels[2], quadrature, 1), ("ifq_n", levels[3], quadrature, -1)):
        columns[name] = COMMON_MODE + sign * level * SIDE_VOLTS * wave
    columns["gate_if"] = 0.85 * SIDE_VOLTS * np.cos(phase(time, 65)) + 0.4
    columns["lo"] = 0.16 * np.cos(phase(time, 64)) + 0.9
    columns["gate_lo"] = 0.05 * np.cos(phase(time, 64) + 0.2) + 0.08 * np.cos(phase(time, 1)) + 0.6
    columns["idd"] = 8e-3 + 1e-4 * np.cos(phase(time, 2))
    swings = swings or [0.5] * len(mix1.QUAD_DEVICES)
    for name, swing in zip(mix1.QUAD_DEVICES, swings):
        columns[name] = DC_CURRENT * (1 + swing * np.cos(phase(time, 64) + 0.3))
    for kind, names in mix1.SATURATION.items():
        for name in names:
            columns[name] = MARGINS[kind] + 0.02 * np.cos(phase(time, 64))
    return columns


def test_known_levels_and_lines():
    figures = mix1.figures(record())
    assert figures["if_node_mv"] == pytest.approx(SIDE_VOLTS * 1e3, rel=1e-3)
    assert figures["if_gate_mv"] == pytest.approx(0.85 * SIDE_VOLTS * 1e3, rel=1e-3)
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["cim3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["lo_mv"] == pytest.approx(160.0, rel=1e-3)
    assert figures["gate_lo_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(8.0, rel=1e-3)
    assert figures["if_cm_v"] == pytest.approx(COMMON_MODE, abs=1e-6)
    assert figures["min_current_ratio"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("lowest", ["sat_a1", "sat_c2", "sat_d4"])
def test_saturation_margins_are_the_troughs_of_each_kind(lowest):
    columns = record()
    columns[lowest] = columns[lowest] - 0.05 * (1 + np.cos(phase(columns["time"], 3)))
    figures = mix1.figures(columns)
    assert figures["quad_margin_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["tail_margin_mv"] == pytest.approx(80.0, abs=0.1)
    assert figures["source_margin_mv"] == pytest.approx(180.0, abs=0.1)


def test_swapped_quadrature_fails():
    # With Q inverted the IF turns the other way and its wanted line moves to bin -65
    with pytest.raises(spectrum.DataError):
        mix1.figures(record(q_sign=-1.0))


def test_smallest_node_is_picked_in_either_order():
    assert mix1.figures(record(levels=(1.0, 0.8, 1.0, 1.0)))["if_node_mv"] == pytest.approx(48.0, rel=1e-3)
    assert mix1.figures(record(levels=(1.0, 1.0, 1.0, 0.8)))["if_node_mv"] == pytest.approx(48.0, rel=1e-3)
    assert mix1.figures(record(levels=(0.7, 1.0, 1.0, 0.8)))["if_node_mv"] == pytest.approx(42.0, rel=1e-3)


def test_deepest_current_dip_is_picked_in_either_order():
    swings = [0.5] * len(mix1.QUAD_DEVICES)
    first, last = list(swings), list(swings)
    first[0], last[-1] = 0.9, 0.9
    assert mix1.figures(record(swings=first))["min_current_ratio"] == pytest.approx(0.1, abs=1e-3)
    assert mix1.figures(record(swings=last))["min_current_ratio"] == pytest.approx(0.1, abs=1e-3)


def test_device_without_current_fails():
    columns = record()
    columns["ids_c3"] = np.zeros_like(columns["time"])
    with pytest.raises(spectrum.DataError):
        mix1.figures(columns)


def test_missing_column_fails():
    columns = record()
    del columns["ids_d4"]
    with pytest.raises(spectrum.DataError):
        mix1.figures(columns)


def test_short_record_fails():
    columns = record(periods=1)
    short = {name: values[: POINTS // 2] for name, values in columns.items()}
    with pytest.raises(spectrum.DataError):
        mix1.figures(short)


def test_command_line(tmp_path):
    path = write(tmp_path / "mix1.dat", record())
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "mix1.py"), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["cim3_dbc"]) == pytest.approx(-45.0, abs=0.05)


def test_command_line_fails_on_missing_or_garbled_data(tmp_path):
    missing = subprocess.run([sys.executable, str(ROOT / "tools" / "mix1.py"), str(tmp_path / "none.dat")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time ifi_p\n0 0.7\n1e-12 nan-ish\n")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "mix1.py"), str(garbled)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
