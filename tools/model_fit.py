import numpy as np

import spectrum

BASEBAND_HZ = spectrum.BASEBAND_HZ
LO_HZ = spectrum.LO_LINE * BASEBAND_HZ

# Envelopes are kept to the lines within EDGE bins of their carrier, on SAMPLES points a baseband period
EDGE = 8
SAMPLES = 64

# Every fitted stage parameter, in the order that the model reads them
PARAMETERS = (
    "bbgm_gain", "bbgm_image", "bbgm_cubic", "bbgm_offset",
    "lobuf_gain", "lobuf_image", "lobuf_third",
    "mix1_gain", "mix1_cubic", "mix1_image", "mix1_feedthrough",
    "mix2_gain", "mix2_third", "mix2_carrier",
    "leak_if", "leak_lo",
)


class FitError(Exception):
    pass


def cubic(signal):
    """Per-rail cube of a complex pair, I^3 + jQ^3."""
    return signal.real ** 3 + 1j * signal.imag ** 3


def bins_to_envelope(lines, centre, edge=EDGE, samples=SAMPLES):
    """Time samples of the envelope made of the lines centre - edge ... centre + edge of a signed spectrum."""
    offsets = np.arange(-edge, edge + 1)
    phases = np.exp(2j * np.pi * np.outer(np.arange(samples), offsets) / samples)
    return phases @ lines[centre + offsets]


def pair_lines(table, positive, negative, period=1 / BASEBAND_HZ, points=spectrum.POINTS):
    """Signed-bin complex lines of one differential rail over the last whole period."""
    samples = (spectrum.one_period(table, positive, period, points)
               - spectrum.one_period(table, negative, period, points))
    return np.fft.fft(samples) / len(samples)


def baseband(table, rails):
    """Envelope of a baseband pair, I + jQ, from the four sides (ip, in, qp, qn)."""
    in_phase = spectrum.one_period(table, rails[0]) - spectrum.one_period(table, rails[1])
    quadrature = spectrum.one_period(table, rails[2]) - spectrum.one_period(table, rails[3])
    lines = np.fft.fft(in_phase + 1j * quadrature) / len(in_phase)
    return bins_to_envelope(lines, 0)


def rail(table, positive, negative, centre):
    """Envelope of one real differential rail about the line centre, as peak phasors."""
    lines = pair_lines(table, positive, negative)
    # A real signal splits each line between the positive and the negative bin
    doubled = 2 * lines
    return bins_to_envelope(doubled, centre)


def quadrature_pair(table, rails, centre):
    """(forward, backward) envelopes of a pair of rails about the line centre."""
    in_phase = rail(table, rails[0], rails[1], centre)
    quadrature = rail(table, rails[2], rails[3], centre)
    return spectrum.forward(in_phase, quadrature), spectrum.backward(in_phase, quadrature)


def solve(target, regressors, names):
    """Complex least squares; each regressor must carry its own part of the target."""
    matrix = np.column_stack(regressors)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise FitError("a fit was given a value that is not finite")
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError(f"a fit regressor is zero: {names[int(np.argmin(scale))]}")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < len(regressors):
        raise FitError(f"the fit of {', '.join(names)} is not determined by this record")
    return dict(zip(names, coefficients / scale))


def constant(envelope):
    return np.ones_like(envelope)


def fit_bbgm(source, output):
    """b = A x + B conj(x) + K (xi^3 + j xq^3) + O, from the pin and node envelopes."""
    fitted = solve(output, [source, np.conj(source), cubic(source), constant(source)],
                   ["gain", "image", "cubic", "offset"])
    return {f"bbgm_{name}": value for name, value in fitted.items()}


def lo_phasors(table, rails, lo_periods=spectrum.LO_LINE):
    """Forward fundamental, backward fundamental and backward third harmonic of an LO pair, over the last
    lo_periods whole LO periods."""
    period, points = lo_periods / LO_HZ, 128 * lo_periods
    lines = [2 * pair_lines(table, rails[0], rails[1], period, points),
             2 * pair_lines(table, rails[2], rails[3], period, points)]
    in_phase, quadrature = lines[0][lo_periods], lines[1][lo_periods]
    third_in_phase, third_quadrature = lines[0][3 * lo_periods], lines[1][3 * lo_periods]
    return {
        "forward": spectrum.forward(in_phase, quadrature),
        "backward": spectrum.backward(in_phase, quadrature),
        "third": spectrum.backward(third_in_phase, third_quadrature),
    }


def fit_lobuf(pins, nodes):
    """LO node phasors per volt of pin drive: forward, backward (quadrature error) and the backward third."""
    drive = pins["forward"]
    if not abs(drive) > 0:
        raise FitError("the LO pins carry no forward line")
    if not abs(nodes["forward"]) > 0:
        raise FitError("the LO nodes carry no forward line")
    return {
        "lobuf_gain": nodes["forward"] / drive,
        "lobuf_image": nodes["backward"] / np.conj(drive),
        "lobuf_third": nodes["third"] / np.conj(drive) ** 3,
    }


def fit_mix1(base, lo, intermediate):
    """Z = lambda (G b + S (bi^3 + j bq^3) + H conj(b) + F), from node envelopes and the LO forward phasor."""
    scale = lo["forward"]
    fitted = solve(intermediate, [scale * base, scale * cubic(base), scale * np.conj(base), scale * constant(base)],
                   ["gain", "cubic", "image", "feedthrough"])
    return {f"mix1_{name}": value for name, value in fitted.items()}


def fit_mix2(intermediate, lo, output, output_lo):
    """R = G (Z lambda + conj(Z lambda3)) + T conj(Z) lambda^3 + E lambda^2 and Y = D1 Z + D0 lambda.

    The backward third harmonic that the LO nodes carry passes through the cell like the fundamental, so only what
    is left of the conj(Z) term is the cell's own, referred to the cube of the LO. The conj(W mu) term of the model
    is second order in the quadrature errors and is left out of the fit."""
    forward_lo, third = lo["forward"], lo["third"]
    fitted = solve(output, [intermediate * forward_lo, np.conj(intermediate), constant(intermediate)],
                   ["gain", "conjugate", "carrier"])
    gain = fitted["gain"]
    leak = solve(output_lo, [intermediate, constant(intermediate)], ["if", "lo"])
    return {
        "mix2_gain": gain,
        "mix2_third": (fitted["conjugate"] - gain * np.conj(third)) / forward_lo ** 3,
        "mix2_carrier": fitted["carrier"] / forward_lo ** 2,
        "leak_if": leak["if"],
        "leak_lo": leak["lo"] / forward_lo,
    }


def compose(parameters, source, pin):
    """The model's equations in numpy, for a baseband envelope at the pins and the LO pins' forward phasor.

    Returns the output envelopes about 2 fLO and about fLO."""
    p = parameters
    forward_lo = p["lobuf_gain"] * pin
    backward_lo = p["lobuf_image"] * np.conj(pin)
    third = p["lobuf_third"] * np.conj(pin) ** 3
    base = p["bbgm_gain"] * source + p["bbgm_image"] * np.conj(source) + p["bbgm_cubic"] * cubic(source) \
        + p["bbgm_offset"]
    intermediate = forward_lo * (p["mix1_gain"] * base + p["mix1_cubic"] * cubic(base)
                                 + p["mix1_image"] * np.conj(base) + p["mix1_feedthrough"])
    intermediate_backward = backward_lo * p["mix1_gain"] * base
    rf = p["mix2_gain"] * (intermediate * forward_lo + np.conj(intermediate_backward * backward_lo)
                           + np.conj(intermediate * third)) \
        + p["mix2_third"] * np.conj(intermediate) * forward_lo ** 3 + p["mix2_carrier"] * forward_lo ** 2
    lo_output = p["leak_if"] * intermediate + p["leak_lo"] * forward_lo
    return rf, lo_output


def tone_figures(rf, lo_output):
    """Sideband figures from one baseband period of the output envelopes (SAMPLES points)."""
    if len(rf) != SAMPLES or len(lo_output) != SAMPLES:
        raise FitError(f"an output envelope holds {len(rf)} and {len(lo_output)} samples, not {SAMPLES}")
    if not np.all(np.isfinite(rf)) or not np.all(np.isfinite(lo_output)):
        raise FitError("an output envelope holds a value that is not finite")
    lines = np.fft.fft(rf) / SAMPLES
    wanted = abs(lines[1])
    if not wanted > 0:
        raise FitError("the model's wanted line is exactly zero")
    return {
        "sideband_dbm": spectrum.dbm(wanted),
        "irr_db": spectrum.db(wanted / abs(lines[-1])),
        "carrier_dbc": spectrum.db(abs(lines[0]) / wanted),
        "cim3_dbc": spectrum.db(abs(lines[-3]) / wanted),
        "lo_dbm": spectrum.dbm(abs(np.mean(lo_output))),
    }


def tone(amplitude=0.2, samples=SAMPLES):
    """The tx tone at the pins, I = cos and Q = sin, as a complex envelope over one period."""
    return amplitude * np.exp(2j * np.pi * np.arange(samples) / samples)


def check(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"the fit gave no {', '.join(missing)}")
    for name in PARAMETERS:
        if not np.isfinite(parameters[name]):
            raise FitError(f"the fitted {name} is not finite")
    if abs(parameters["mix2_gain"]) == 0:
        raise FitError("the second stage's fitted gain is zero")
    return parameters
