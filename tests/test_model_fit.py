import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
POINTS = 2 * spectrum.POINTS
BASEBAND = 0.2
LO = 0.3


def db(value):
    return 20 * math.log10(abs(value))


def record(columns, periods=2):
    """A transient record sampled finer than the analysis grid, from functions of time."""
    time = np.arange(periods * POINTS) * (PERIOD / POINTS)
    table = {"time": time}
    for name, wave in columns.items():
        table[name] = wave(time)
    return table


def sides(table, names, pair, common=0.6):
    """Split each rail of a quadrature pair (a function of time giving I + jQ) onto its two sides."""
    table[names[0]] = lambda time: common + pair(time).real / 2
    table[names[1]] = lambda time: common - pair(time).real / 2
    table[names[2]] = lambda time: common + pair(time).imag / 2
    table[names[3]] = lambda time: common - pair(time).imag / 2
    return table


def carried(envelope, carrier_bin, backward=None):
    """A quadrature pair of bandpass rails whose forward envelope is a function of time about carrier_bin, and whose
    backward envelope is another."""
    def pair(time):
        turn = np.exp(2j * np.pi * carrier_bin * spectrum.BASEBAND_HZ * time)
        wave = envelope(time) * turn
        if backward is not None:
            wave = wave + backward(time) * np.conj(turn)
        return wave
    return pair


def tone(amplitude, bin=1):
    return lambda time: amplitude * np.exp(2j * np.pi * bin * spectrum.BASEBAND_HZ * time)


# BASEBAND TRANSCONDUCTOR
GAIN = 0.79 * cmath.exp(-0.1j)
IMAGE = GAIN * 10 ** (-30 / 20) * cmath.exp(0.7j)
CUBIC = -0.03 + 0.002j


def bbgm_record(gain=GAIN, image=IMAGE, cubic=CUBIC, offset=1e-3):
    source = tone(BASEBAND)

    def output(time):
        x = source(time)
        return gain * x + image * np.conj(x) + cubic * model_fit.cubic(x) + offset

    columns = sides({}, ("bb_ip_s", "bb_in_s", "bb_qp_s", "bb_qn_s"), source, 0.8)
    columns = sides(columns, ("bbi_p", "bbi_n", "bbq_p", "bbq_n"), output, 0.8)
    return record(columns)


def fit_bbgm(table):
    source = model_fit.baseband(table, ("bb_ip_s", "bb_in_s", "bb_qp_s", "bb_qn_s"))
    output = model_fit.baseband(table, ("bbi_p", "bbi_n", "bbq_p", "bbq_n"))
    return model_fit.fit_bbgm(source, output)


def test_known_baseband_gain_image_and_cubic():
    fitted = fit_bbgm(bbgm_record())
    assert db(fitted["bbgm_gain"]) == pytest.approx(db(GAIN), abs=0.01)
    assert cmath.phase(fitted["bbgm_gain"]) == pytest.approx(cmath.phase(GAIN), abs=1e-3)
    assert db(fitted["bbgm_image"]) == pytest.approx(db(IMAGE), abs=0.1)
    assert cmath.phase(fitted["bbgm_image"]) == pytest.approx(cmath.phase(IMAGE), abs=0.01)
    assert fitted["bbgm_cubic"] == pytest.approx(CUBIC, rel=1e-3)
    assert fitted["bbgm_offset"] == pytest.approx(1e-3, rel=1e-3)


def test_half_gain_reads_six_db_lower():
    full = fit_bbgm(bbgm_record())
    half = fit_bbgm(bbgm_record(gain=GAIN / 2, image=IMAGE / 2))
    assert db(full["bbgm_gain"]) - db(half["bbgm_gain"]) == pytest.approx(6.02, abs=0.01)


def test_swapped_baseband_rails_read_as_image():
    table = bbgm_record(image=0)
    table["bbq_p"], table["bbq_n"] = table["bbq_n"], table["bbq_p"]
    fitted = fit_bbgm(table)
    assert abs(fitted["bbgm_gain"]) < 1e-6
    assert db(fitted["bbgm_image"]) == pytest.approx(db(GAIN), abs=0.01)


# LO BUFFER
def test_known_lo_gain_quadrature_error_and_third():
    gain = 1.09 * cmath.exp(-0.88j)
    backward = gain * 10 ** (-40 / 20)
    third = 10 ** (-50 / 20) * 0.327
    pins = carried(lambda time: LO + 0 * time, spectrum.LO_LINE)

    def nodes(time):
        turn = np.exp(2j * np.pi * spectrum.LO_LINE * spectrum.BASEBAND_HZ * time)
        return gain * LO * turn + backward * LO * np.conj(turn) + third * np.conj(turn) ** 3

    columns = sides({}, ("lo_ip_s", "lo_in_s", "lo_qp_s", "lo_qn_s"), pins, 0.0)
    columns = sides(columns, ("loi_p", "loi_n", "loq_p", "loq_n"), nodes, 0.9)
    table = record(columns)
    fitted = model_fit.fit_lobuf(model_fit.lo_phasors(table, ("lo_ip_s", "lo_in_s", "lo_qp_s", "lo_qn_s")),
                                 model_fit.lo_phasors(table, ("loi_p", "loi_n", "loq_p", "loq_n")))
    assert fitted["lobuf_gain"] == pytest.approx(gain, rel=1e-4)
    assert db(fitted["lobuf_image"]) == pytest.approx(db(backward), abs=0.1)
    assert db(fitted["lobuf_third"] * LO ** 3) == pytest.approx(db(third), abs=0.1)


def test_lo_over_whole_lo_periods():
    table = record(sides({}, ("loi_p", "loi_n", "loq_p", "loq_n"), carried(lambda time: 0.32 + 0 * time, 64), 0.9))
    assert abs(model_fit.lo_phasors(table, ("loi_p", "loi_n", "loq_p", "loq_n"), 8)["forward"]) == \
        pytest.approx(0.32, rel=1e-4)


# MIXING STAGES
MIX1_GAIN = 2.2 * cmath.exp(0.6j)
MIX1_IMAGE = MIX1_GAIN * 10 ** (-35 / 20)
MIX2_GAIN = 1.5 * cmath.exp(-1.1j)
LAMBDA = 0.327 * cmath.exp(-0.88j)


def mixing_record(mix1_gain=MIX1_GAIN, mix1_image=MIX1_IMAGE, mix2_gain=MIX2_GAIN, if_image=None):
    base = tone(0.16)

    def intermediate(time):
        b = base(time)
        return LAMBDA * (mix1_gain * b + mix1_image * np.conj(b) + 1e-3)

    def output(time):
        return mix2_gain * intermediate(time) * LAMBDA + 2e-4 * LAMBDA ** 2

    columns = sides({}, ("bbi_p", "bbi_n", "bbq_p", "bbq_n"), base, 0.8)
    columns = sides(columns, ("loi_p", "loi_n", "loq_p", "loq_n"), carried(lambda time: LAMBDA + 0 * time, 64), 0.9)
    columns = sides(columns, ("ifi_p", "ifi_n", "ifq_p", "ifq_n"), carried(intermediate, 64), 0.7)
    columns["out_p"] = lambda time: (output(time) * np.exp(2j * np.pi * 128 * spectrum.BASEBAND_HZ * time)).real / 2
    columns["out_n"] = lambda time: -(output(time) * np.exp(2j * np.pi * 128 * spectrum.BASEBAND_HZ * time)).real / 2
    return record(columns)


def fit_mixing(table):
    base = model_fit.baseband(table, ("bbi_p", "bbi_n", "bbq_p", "bbq_n"))
    lo = model_fit.lo_phasors(table, ("loi_p", "loi_n", "loq_p", "loq_n"))
    intermediate, _ = model_fit.quadrature_pair(table, ("ifi_p", "ifi_n", "ifq_p", "ifq_n"), 64)
    output = model_fit.rail(table, "out_p", "out_n", 128)
    output_lo = model_fit.rail(table, "out_p", "out_n", 64)
    fitted = model_fit.fit_mix1(base, lo, intermediate)
    fitted.update(model_fit.fit_mix2(intermediate, lo, output, output_lo))
    return fitted


def test_known_stage_gains_and_image():
    fitted = fit_mixing(mixing_record())
    assert db(fitted["mix1_gain"]) == pytest.approx(db(MIX1_GAIN), abs=0.01)
    assert db(fitted["mix1_image"]) == pytest.approx(db(MIX1_IMAGE), abs=0.1)
    assert db(fitted["mix2_gain"]) == pytest.approx(db(MIX2_GAIN), abs=0.01)
    assert cmath.phase(fitted["mix2_gain"]) == pytest.approx(cmath.phase(MIX2_GAIN), abs=1e-3)
    assert fitted["mix2_carrier"] == pytest.approx(2e-4, rel=1e-3)
    assert fitted["mix1_feedthrough"] == pytest.approx(1e-3, rel=1e-3)


def test_crossed_if_rail_turns_the_if_backwards():
    table = mixing_record(mix1_image=0)
    table["ifq_p"], table["ifq_n"] = table["ifq_n"], table["ifq_p"]
    forward, backward = model_fit.quadrature_pair(table, ("ifi_p", "ifi_n", "ifq_p", "ifq_n"), 64)
    assert np.max(np.abs(forward)) < 1e-6
    assert abs(np.fft.fft(backward)[-1]) / len(backward) == pytest.approx(abs(LAMBDA * MIX1_GAIN) * 0.16, rel=1e-6)


# COMPOSITION
def test_ideal_chain_gives_the_product_of_its_gains():
    parameters = {name: 0j for name in model_fit.PARAMETERS}
    parameters.update(bbgm_gain=0.8, lobuf_gain=1.0, mix1_gain=2.0, mix2_gain=1.5)
    rf, lo_output = model_fit.compose(parameters, model_fit.tone(0.2), 0.3)
    figures = model_fit.tone_figures(rf, lo_output + 1e-9)
    assert figures["sideband_dbm"] == pytest.approx(spectrum.dbm(0.2 * 0.8 * 2.0 * 1.5 * 0.3 ** 2), abs=1e-6)


def test_lo_third_harmonic_lands_on_the_image():
    parameters = {name: 0j for name in model_fit.PARAMETERS}
    parameters.update(bbgm_gain=1, lobuf_gain=1, mix1_gain=1, mix2_gain=1, lobuf_third=0.01 / 0.3 ** 2)
    rf, lo_output = model_fit.compose(parameters, model_fit.tone(0.2), 0.3)
    lines = np.fft.fft(rf) / len(rf)
    assert db(lines[-1] / lines[1]) == pytest.approx(-40.0, abs=0.01)


def test_per_rail_cubic_puts_a_line_three_bins_below():
    parameters = {name: 0j for name in model_fit.PARAMETERS}
    parameters.update(bbgm_gain=1, lobuf_gain=1, mix1_gain=1, mix2_gain=1, mix1_cubic=-0.4)
    rf, _ = model_fit.compose(parameters, model_fit.tone(0.2), 0.3)
    lines = np.fft.fft(rf) / len(rf)
    expected = 0.4 * 0.2 ** 3 / 4 / (0.2 * (1 - 0.75 * 0.4 * 0.2 ** 2))
    assert abs(lines[-3] / lines[1]) == pytest.approx(expected, rel=1e-9)
    assert abs(lines[3]) < 1e-12


# MISSING OR GARBLED INPUT
def test_missing_column_fails():
    table = bbgm_record()
    del table["bbq_n"]
    with pytest.raises(spectrum.DataError):
        fit_bbgm(table)


def test_short_record_fails():
    table = {name: values[: POINTS // 2] for name, values in bbgm_record().items()}
    with pytest.raises(spectrum.DataError):
        fit_bbgm(table)


def test_silent_source_fails():
    table = bbgm_record()
    for name in ("bb_ip_s", "bb_in_s", "bb_qp_s", "bb_qn_s"):
        table[name] = np.full_like(table[name], 0.8)
    with pytest.raises(model_fit.FitError):
        fit_bbgm(table)


def test_not_finite_fails():
    table = bbgm_record()
    table["bbi_p"][-100] = np.nan
    with pytest.raises(model_fit.FitError):
        fit_bbgm(table)


def test_missing_parameter_fails():
    parameters = {name: 1 + 0j for name in model_fit.PARAMETERS}
    del parameters["mix2_gain"]
    with pytest.raises(model_fit.FitError):
        model_fit.check(parameters)


def test_short_output_envelope_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.tone_figures(np.ones(32, complex), np.ones(32, complex))
