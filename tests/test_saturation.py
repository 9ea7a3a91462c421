import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import saturation  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
Device = saturation.Device

# Threshold rises 0.2 V per volt of source-bulk voltage, from 0.40 V with the source on the bulk
READINGS = {"short": [(0.0, 0.40), (0.5, 0.50), (1.0, 0.60)]}


def table(columns, periods=2, points=2 * spectrum.POINTS):
    time = np.arange(periods * points) * (PERIOD / points)
    result = {"time": time}
    for name, value in columns.items():
        result[name] = value(time) if callable(value) else np.full_like(time, value)
    return result


def swing(offset, amplitude, bin=spectrum.LO_LINE):
    return lambda time: offset + amplitude * np.cos(2 * np.pi * bin * spectrum.BASEBAND_HZ * time)


def test_margin_by_hand():
    # Vth at a 0.2 V source is 0.44 V, so the margin is 0.40 - 0.60 + 0.44 at the drain trough
    data = table({"drain": swing(0.5, 0.1), "gate": 0.6, "source": 0.2})
    found = saturation.margins(data, [Device("M1", "drain", "gate", "source", "short")], READINGS)
    assert found["M1"] == pytest.approx(0.24, abs=1e-3)


def test_threshold_follows_the_instantaneous_source():
    # Drain and gate move with the source, so only the body effect changes the margin: it is least at the
    # source trough of 0.1 V, where Vth is 0.42 V
    data = table({"drain": swing(0.7, 0.2), "gate": swing(0.9, 0.2), "source": swing(0.3, 0.2)})
    found = saturation.margins(data, [Device("M1", "drain", "gate", "source", "short")], READINGS)
    assert found["M1"] == pytest.approx(-0.2 + 0.42, abs=1e-3)


def test_ground_source_and_triode_device():
    data = table({"drain": 0.1, "gate": 0.7})
    found = saturation.margins(data, [Device("M1", "drain", "gate", saturation.GROUND, "short")], READINGS)
    assert found["M1"] == pytest.approx(0.1 - 0.7 + 0.40, abs=1e-6)


@pytest.mark.parametrize("drains", [(0.45, 0.30), (0.30, 0.45)])
def test_smallest_margin_in_either_order(drains):
    data = table({"d1": drains[0], "d2": drains[1], "gate": 0.6})
    devices = [Device("M1", "d1", "gate", "0", "short"), Device("M2", "d2", "gate", "0", "short")]
    name, margin = saturation.smallest_margin(data, devices, READINGS)
    assert name == ("M2" if drains[1] < drains[0] else "M1")
    assert margin == pytest.approx(min(drains) - 0.6 + 0.40, abs=1e-6)


def test_probe_readings_from_columns():
    data = table({"g0": 0.41, "s0": 0.0, "g1": 1.02, "s1": 0.5})
    readings = saturation.probe_readings(data, {"short": [("g0", "s0"), ("g1", "s1")]})
    assert readings["short"][0] == pytest.approx((0.0, 0.41))
    assert readings["short"][1] == pytest.approx((0.5, 0.52))


def test_unsettled_probe_fails():
    data = table({"g0": swing(0.41, 0.01), "s0": 0.0})
    with pytest.raises(spectrum.DataError):
        saturation.probe_readings(data, {"short": [("g0", "s0")]})


def test_source_outside_the_probes_fails():
    data = table({"drain": 0.9, "gate": 1.2, "source": 1.3})
    with pytest.raises(spectrum.DataError):
        saturation.margins(data, [Device("M1", "drain", "gate", "source", "short")], READINGS)


@pytest.mark.parametrize("readings", [
    {"short": [(0.0, 0.40)]},
    {"short": [(0.0, 0.40), (0.0, 0.45)]},
    {"short": [(0.0, 0.40), (0.5, float("nan"))]},
    {"short": [(0.0, -0.2), (0.5, 0.1)]},
])
def test_bad_probe_readings_fail(readings):
    data = table({"drain": 0.5, "gate": 0.6})
    with pytest.raises(spectrum.DataError):
        saturation.margins(data, [Device("M1", "drain", "gate", "0", "short")], readings)


def test_missing_column_or_class_fails():
    data = table({"drain": 0.5, "gate": 0.6})
    with pytest.raises(spectrum.DataError):
        saturation.margins(data, [Device("M1", "drain", "gate", "source", "short")], READINGS)
    with pytest.raises(spectrum.DataError):
        saturation.margins(data, [Device("M1", "drain", "gate", "0", "long")], READINGS)
    with pytest.raises(spectrum.DataError):
        saturation.smallest_margin(data, [], READINGS)
