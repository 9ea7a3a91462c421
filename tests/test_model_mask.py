import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mask  # noqa: E402

SAMPLES = 64 * mask.SEGMENT


def volts(dbm):
    """Peak volts of a line of the given power into the load."""
    return math.sqrt(2 * mask.LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def line(frequency, dbm, phase=0.0):
    time = np.arange(SAMPLES) / mask.SAMPLE_HZ
    return volts(dbm) * np.exp(1j * (2 * np.pi * frequency * time + phase))


def band(half_width_hz, total_dbm, seed=5):
    """Complex noise, flat within +-half_width_hz and empty outside, of known total power (fixed seed)."""
    generator = np.random.default_rng(seed)
    frequency = np.fft.fftfreq(SAMPLES, 1 / mask.SAMPLE_HZ)
    lines = (generator.normal(size=SAMPLES) + 1j * generator.normal(size=SAMPLES)) * (abs(frequency) <= half_width_hz)
    signal = np.fft.ifft(lines)
    return signal * volts(total_dbm) / math.sqrt(np.mean(abs(signal) ** 2))


def test_known_occupied_bandwidth():
    figures = mask.figures(band(400e3, -10.0))
    # Any 100 kHz inside the 800 kHz band holds an eighth of its power, and the noise reads up to 0.3 dB high at
    # the strongest of them
    assert figures["mask_peak_dbm"] == pytest.approx(-10.0 - 9.03 + 0.2, abs=0.25)
    assert figures["mask_550k_dbc"] < -60
    assert figures["mask_2ch_dbm"] < -80


def test_wider_band_reaches_550k():
    # A band to 550 kHz fills half of the 100 kHz at 550 kHz, so it reads 3 dB under the in-band peak
    assert mask.figures(band(550e3, -10.0))["mask_550k_dbc"] == pytest.approx(-3.01, abs=0.4)


def test_single_line_power():
    figures = mask.figures(line(0.0, -7.0))
    assert figures["mask_peak_dbm"] == pytest.approx(-7.0, abs=0.01)


def test_half_amplitude_reads_six_db_lower():
    full = mask.figures(line(0.0, -7.0) + line(2.1e6, -40.0))
    half = mask.figures(0.5 * (line(0.0, -7.0) + line(2.1e6, -40.0)))
    assert full["mask_2ch_dbm"] - half["mask_2ch_dbm"] == pytest.approx(6.02, abs=0.01)
    assert full["mask_peak_dbm"] - half["mask_peak_dbm"] == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("upper, lower", [(-25.0, -30.0), (-30.0, -25.0)])
def test_550k_takes_the_worse_side(upper, lower):
    signal = line(0.0, -10.0) + line(550e3, -10.0 + upper) + line(-550e3, -10.0 + lower)
    assert mask.figures(signal)["mask_550k_dbc"] == pytest.approx(-25.0, abs=0.01)


@pytest.mark.parametrize("upper, lower", [(-50.0, -45.0), (-45.0, -50.0)])
def test_second_channel_takes_the_worse_side(upper, lower):
    signal = line(0.0, -7.0) + line(2.2e6, upper) + line(-1.8e6, lower)
    assert mask.figures(signal)["mask_2ch_dbm"] == pytest.approx(-45.0, abs=0.01)


@pytest.mark.parametrize("near, far", [(-60.0, -55.0), (-55.0, -60.0)])
def test_far_channels_take_the_strongest(near, far):
    signal = line(0.0, -7.0) + line(3.3e6, near) + line(-7.1e6, far)
    assert mask.figures(signal)["mask_3ch_dbm"] == pytest.approx(-55.0, abs=0.01)


def test_line_past_the_span_edge_is_not_counted():
    # The span ends at 8 MHz, so the farthest whole channel is seven off and a line at 7.6 MHz falls outside
    signal = line(0.0, -7.0) + line(7.6e6, -30.0) + line(5.0e6, -70.0)
    assert mask.far_channels() == 7
    assert mask.figures(signal)["mask_3ch_dbm"] == pytest.approx(-70.0, abs=0.1)


def test_not_finite_fails():
    signal = line(0.0, -7.0)
    signal[1000] = np.nan
    with pytest.raises(mask.MaskError):
        mask.figures(signal)


def test_real_record_fails():
    with pytest.raises(mask.MaskError):
        mask.figures(line(0.0, -7.0).real)


def test_short_record_fails():
    with pytest.raises(mask.MaskError):
        mask.figures(line(0.0, -7.0)[: 3 * mask.SEGMENT])


def test_silent_record_fails():
    with pytest.raises(mask.MaskError):
        mask.figures(np.zeros(SAMPLES, complex))


def test_narrow_span_fails():
    with pytest.raises(mask.MaskError):
        mask.figures(line(0.0, -7.0), sample_hz=6e6)


def test_resolution_spectrum_places_a_line_at_its_offset():
    offsets, levels = mask.resolution_spectrum(line(-1.5e6, -20.0) + line(2.25e6, -40.0))
    assert np.all(np.diff(offsets) > 0)
    assert offsets[np.argmax(levels)] == pytest.approx(-1.5e6, abs=25e3)
    assert np.max(levels) == pytest.approx(-20.0, abs=0.2)
    assert levels[np.argmin(abs(offsets - 2.25e6))] == pytest.approx(-40.0, abs=0.2)
    assert levels[np.argmin(abs(offsets - 1.5e6))] < -80


def test_resolution_spectrum_refuses_a_short_record():
    with pytest.raises(mask.MaskError):
        mask.resolution_spectrum(line(1e6, -20.0)[:mask.SEGMENT])
