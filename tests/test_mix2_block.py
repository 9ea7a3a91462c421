import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mix2_block  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
POINTS = 2 * spectrum.POINTS
WANTED_VOLTS = 0.05


def phase(bin, time):
    return 2 * np.pi * bin * spectrum.BASEBAND_HZ * time


def columns(time, image_dbc=-40.0, carrier_dbc=-60.0, tail_drain=0.30, q_sign=1.0):
    """A block bench record with known lines, loads and node voltages."""
    baseband = phase(1, time)
    rf = phase(spectrum.CARRIER, time)
    upper = np.cos(rf) * np.cos(baseband) - q_sign * np.sin(rf) * np.sin(baseband)
    lower = np.cos(rf) * np.cos(baseband) + q_sign * np.sin(rf) * np.sin(baseband)
    output = WANTED_VOLTS * (upper + 10 ** (image_dbc / 20) * lower + 10 ** (carrier_dbc / 20) * np.cos(rf))
    if_node = 0.06 * np.cos(phase(spectrum.IF_LINE, time))
    lo_node = 0.16 * np.cos(phase(spectrum.LO_LINE, time))
    lo = 0.06 * np.cos(phase(spectrum.LO_LINE, time))
    if_omega = 2 * np.pi * spectrum.IF_LINE * spectrum.BASEBAND_HZ
    lo_omega = 2 * np.pi * spectrum.LO_LINE * spectrum.BASEBAND_HZ
    data = {
        "out_p": output / 2 + 1.0,
        "out_n": -output / 2 + 1.0,
        "idd": np.full_like(time, 4.5e-3),
        "if_node": if_node,
        # 120 fF with a 5 kohm loss, and 110 fF
        "if_load": -0.06 * (if_omega * 120e-15) * np.sin(phase(spectrum.IF_LINE, time)) + if_node / 5e3,
        "lo_node": lo_node,
        "lo_load": -0.16 * (lo_omega * 110e-15) * np.sin(phase(spectrum.LO_LINE, time)),
        "vdd": np.full_like(time, 1.08),
        "rf_p": np.full_like(time, 0.90),
        "rf_n": np.full_like(time, 0.95),
    }
    for index in range(1, 9):
        data[f"gu{index}"] = 0.80 + 0.05 * np.cos(phase(spectrum.IF_LINE, time))
    for index in range(1, 5):
        sign = 1 if index % 2 else -1
        data[f"gl{index}"] = 0.50 + sign * lo
    for name in ("tail_i1", "tail_i2", "tail_q1", "tail_q2"):
        data[name] = np.full_like(time, tail_drain)
    for name in ("casc_ip", "casc_in", "casc_qp", "casc_qn"):
        data[name] = np.full_like(time, 0.55)
    for index, source in enumerate((0.0, 0.25, 0.5, 0.75, 1.0)):
        data[f"sa{index}"] = np.full_like(time, source)
        data[f"pa{index}"] = np.full_like(time, source + 0.40 + 0.1 * source)
        data[f"sc{index}"] = np.full_like(time, source)
        data[f"pc{index}"] = np.full_like(time, source + 0.30 + 0.1 * source)
    return data


def record(periods=2, **options):
    time = np.arange(periods * POINTS) * (PERIOD / POINTS)
    return {"time": time, **columns(time, **options)}


def test_known_block_figures():
    figures = mix2_block.figures(record())
    assert figures["sideband_dbm"] == pytest.approx(10 * math.log10(WANTED_VOLTS ** 2 / 200 / 1e-3), abs=0.05)
    assert figures["irr_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["carrier_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert figures["gate_if_mv"] == pytest.approx(50.0, abs=0.05)
    assert figures["gate_lo_mv"] == pytest.approx(120.0, abs=0.1)
    assert figures["if_node_mv"] == pytest.approx(60.0, abs=0.05)
    assert figures["lo_node_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["if_load_ff"] == pytest.approx(120.0, abs=0.5)
    assert figures["lo_load_ff"] == pytest.approx(110.0, abs=0.5)
    assert figures["idd_ma"] == pytest.approx(4.5, abs=1e-6)


def test_saturation_margins_by_class():
    figures = mix2_block.figures(record())
    # Tail: 0.30 - (0.50 + 0.06) + 0.40. Upper: 0.55 - 0.85 + (0.40 + 0.03 at a 0.3 V source).
    # Cascode: 0.90 - 1.08 + (0.30 + 0.055 at a 0.55 V source).
    assert figures["sat_tail_mv"] == pytest.approx(140.0, abs=0.5)
    assert figures["sat_upper_mv"] == pytest.approx(130.0, abs=0.5)
    assert figures["sat_cascode_mv"] == pytest.approx(175.0, abs=0.5)
    assert figures["sat_margin_mv"] == pytest.approx(130.0, abs=0.5)


@pytest.mark.parametrize("tail_drain, worst", [(0.20, 40.0), (0.40, 140.0)])
def test_smallest_margin_follows_the_worst_class(tail_drain, worst):
    assert mix2_block.figures(record(tail_drain=tail_drain))["sat_margin_mv"] == pytest.approx(worst, abs=0.5)


def test_swapped_q_reads_the_other_sideband():
    assert mix2_block.figures(record(q_sign=-1.0))["irr_db"] == pytest.approx(-40.0, abs=0.05)


def test_missing_column_fails():
    data = record()
    del data["casc_qn"]
    with pytest.raises(spectrum.DataError):
        mix2_block.figures(data)


def test_short_record_fails():
    data = {name: values[: POINTS // 2] for name, values in record().items()}
    with pytest.raises(spectrum.DataError):
        mix2_block.figures(data)


def test_garbled_file_fails(tmp_path):
    data = record()
    names = list(data)
    path = tmp_path / "mix2_block.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.12e")
    assert mix2_block.main([str(path)]) == 0
    text = path.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    assert mix2_block.main([str(path)]) == 1
    assert mix2_block.main([str(tmp_path / "absent.dat")]) == 1
