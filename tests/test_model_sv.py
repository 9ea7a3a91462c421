import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import model_fit  # noqa: E402

TONE = [model.MODEL / "envelope.sv", model.MODEL / "modulator_model.sv", model.MODEL / "tone_tb.sv"]


def parameters(seed=3):
    generator = np.random.default_rng(seed)
    values = generator.normal(size=len(model_fit.PARAMETERS)) + 1j * generator.normal(size=len(model_fit.PARAMETERS))
    return dict(zip(model_fit.PARAMETERS, values * 0.1))


def run_tone(folder, values, extra=()):
    model.icarus(folder, "tone", TONE, model.plusargs(values) + ["+bb_volts=0.2", "+lo_volts=0.3", "+out=tone.txt",
                                                                 *extra])
    return model.read_envelope(folder / "tone.txt", 2)


def test_every_term_matches_the_equations(tmp_path):
    # Each parameter set on its own in turn, then all together, against the same equations in numpy
    sets = [{name: (1.0 if name == only or name in ("bbgm_gain", "lobuf_gain", "mix1_gain", "mix2_gain") else 0)
             for name in model_fit.PARAMETERS} for only in model_fit.PARAMETERS]
    for values in sets + [parameters()]:
        rf, lo_output = run_tone(tmp_path, values)
        expected_rf, expected_lo = model_fit.compose(values, model_fit.tone(0.2), 0.3)
        assert np.allclose(rf, expected_rf, rtol=1e-9, atol=1e-15)
        assert np.allclose(lo_output, expected_lo, rtol=1e-9, atol=1e-15)


def test_known_chain_gain(tmp_path):
    values = {name: 0 for name in model_fit.PARAMETERS}
    values.update(bbgm_gain=0.8, lobuf_gain=1.0, mix1_gain=2.0, mix2_gain=-1.5j)
    rf, _ = run_tone(tmp_path, values)
    lines = np.fft.fft(rf) / len(rf)
    assert lines[1] == pytest.approx(0.2 * 0.8 * 2.0 * -1.5j * 0.3 ** 2, rel=1e-9)
    assert abs(lines[-1]) < 1e-12


def test_missing_parameter_stops_the_run(tmp_path):
    values = parameters()
    arguments = [argument for argument in model.plusargs(values) if not argument.startswith("+mix1_image_im=")]
    with pytest.raises(model.BenchError, match="mix1_image"):
        model.icarus(tmp_path, "tone", TONE, arguments + ["+bb_volts=0.2", "+lo_volts=0.3", "+out=tone.txt"])


def test_missing_drive_stops_the_run(tmp_path):
    with pytest.raises(model.BenchError):
        model.icarus(tmp_path, "tone", TONE, model.plusargs(parameters()) + ["+lo_volts=0.3", "+out=tone.txt"])


def test_garbled_output_fails(tmp_path):
    (tmp_path / "tone.txt").write_text("1.0 2.0 3.0\n4.0 five 6.0\n")
    with pytest.raises(model.BenchError):
        model.read_envelope(tmp_path / "tone.txt", 2)
