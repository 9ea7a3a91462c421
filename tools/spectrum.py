import argparse
import math
import os
import sys

import numpy as np

BASEBAND_HZ = 18.75e6
POINTS = 8192
LOAD_OHM = 100.0

# Lines of the frequency plan, in baseband bins
WANTED = 129
CARRIER = 128
IMAGE = 127
COUNTER_IM3 = 125
IF_CUBIC = 131
IF_LINE = 65
LO_LINE = 64
BAND_BINS = range(math.ceil(2.3e9 / BASEBAND_HZ), math.floor(2.5e9 / BASEBAND_HZ) + 1)


class DataError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path} holds no samples")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise DataError(f"{path} does not start with a header of distinct names beginning with time")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path} holds a sample that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path} holds a sample that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path} has a time column that does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def one_period(table, name, period=1 / BASEBAND_HZ, points=POINTS):
    """The named column over the last whole period, on a uniform grid of the given number of points."""
    if name not in table:
        raise DataError(f"the data has no column {name}")
    time = table["time"]
    start = time[-1] - period
    if start < time[0] - 1e-15:
        raise DataError(f"the data covers {time[-1] - time[0]:.4g} s, less than one period of {period:.4g} s")
    grid = start + np.arange(points) * (period / points)
    return np.interp(grid, time, table[name])


def lines_of(samples):
    """Complex peak amplitude of each bin of one coherent period."""
    spectrum = np.fft.rfft(samples) / len(samples)
    spectrum[1:] *= 2
    return spectrum


def forward(in_phase, quadrature):
    """Forward-turning phasor or envelope of a quadrature pair, the term in exp(+j w t), from its rails' peak
    phasors."""
    return (in_phase + 1j * quadrature) / 2


def backward(in_phase, quadrature):
    """Backward-turning phasor or envelope of a quadrature pair, the term in exp(-j w t)."""
    return (np.conj(in_phase) + 1j * np.conj(quadrature)) / 2


def dbm(volts_peak, ohms=LOAD_OHM):
    power = volts_peak ** 2 / (2 * ohms)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def output_lines(table):
    """Magnitude of each line of the differential output over the last whole period."""
    return np.abs(lines_of(one_period(table, "out_p") - one_period(table, "out_n")))


def sideband_figures(output):
    """Wanted sideband, image rejection and carrier from the magnitudes of the output lines."""
    wanted = output[WANTED]
    if not wanted > 0:
        raise DataError("the wanted line is exactly zero")
    return {
        "sideband_dbm": dbm(wanted),
        "irr_db": db(wanted / output[IMAGE]),
        "carrier_dbc": db(output[CARRIER] / wanted),
    }


def print_figures(figures, program):
    """Print every figure as 'name = value', or none of them if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def post_script(name, description, figures, argv=None):
    """Command line of a bench's post script: figures of NAME.dat in $SIGNOFF_DIR, or of the file given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: {name}.dat in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{name}.dat")
    try:
        result = figures(read_table(path))
    except DataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return print_figures(result, name)
