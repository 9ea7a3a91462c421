import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402


def lines(**levels):
    output = np.zeros(spectrum.POINTS // 2 + 1)
    for bin, volts in levels.items():
        output[getattr(spectrum, bin)] = volts
    return output


def test_sideband_figures_known_answer():
    figures = spectrum.sideband_figures(lines(WANTED=0.2, IMAGE=0.002, CARRIER=0.02))
    assert figures["sideband_dbm"] == pytest.approx(10 * np.log10(0.2 ** 2 / 200 / 1e-3), abs=1e-9)
    assert figures["irr_db"] == pytest.approx(40.0, abs=1e-9)
    assert figures["carrier_dbc"] == pytest.approx(-20.0, abs=1e-9)


def test_image_above_wanted_reads_negative():
    assert spectrum.sideband_figures(lines(WANTED=0.01, IMAGE=0.1))["irr_db"] == pytest.approx(-20.0, abs=1e-9)


def test_no_wanted_line_fails():
    with pytest.raises(spectrum.DataError):
        spectrum.sideband_figures(lines(IMAGE=0.1))


def test_peak_amplitude_and_phase_of_a_line():
    period = 1 / spectrum.BASEBAND_HZ
    time = np.arange(spectrum.POINTS) * period / spectrum.POINTS
    samples = 0.3 * np.cos(2 * np.pi * 7 * spectrum.BASEBAND_HZ * time - 0.5) + 0.1
    found = spectrum.lines_of(samples)
    assert abs(found[7]) == pytest.approx(0.3, abs=1e-12)
    assert np.angle(found[7]) == pytest.approx(-0.5, abs=1e-12)
    assert found[0].real == pytest.approx(0.1, abs=1e-12)


def test_measurement_primitives_import_no_block():
    code = "import sys, spectrum; sys.exit(len({'mix2_block', 'saturation', 'tx'} & set(sys.modules)))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT / "tools", capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_forward_and_backward_turning_parts_of_a_quadrature_pair():
    # cos and sin have peak phasors 1 and -j; a pair that turns forward has no backward part, and swapping the
    # sign of Q turns it the other way
    assert spectrum.forward(1.0, -1j) == pytest.approx(1.0)
    assert spectrum.backward(1.0, -1j) == pytest.approx(0.0)
    assert spectrum.forward(1.0, 1j) == pytest.approx(0.0)
    assert spectrum.backward(1.0, 1j) == pytest.approx(1.0)
    assert spectrum.forward(0.5, -0.25j) == pytest.approx(0.375)
