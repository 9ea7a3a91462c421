#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy

BAND = 0.02
COLUMNS = ("time", "v(vdd)", "iref", "design")


def read(path):
    with open(path) as stream:
        names = stream.readline().split()
        if tuple(names) != COLUMNS:
            raise ValueError(f"{path}: header {names} is not {list(COLUMNS)}")
        table = numpy.loadtxt(stream, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: needs at least two rows of {len(COLUMNS)} columns")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: values are not finite, or time runs backwards")
    return table.T


def settle_us(time, supply, current, design):
    # A final current outside half to twice the design current gives the whole run length, so a dead bias fails.
    final = current[-1]
    if not 0.5 * design <= final <= 2 * design:
        return time[-1] * 1e6
    reached = time[numpy.argmax(supply >= supply[-1] * (1 - 1e-4))]
    outside = numpy.flatnonzero(numpy.abs(current - final) > BAND * abs(final))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # Interpolate the last crossing into the band, so the figure does not depend on the time step.
    edge = final + numpy.sign(current[last] - final) * BAND * abs(final)
    step = current[last + 1] - current[last]
    share = (edge - current[last]) / step if step else 1.0
    settled = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, settled - reached) * 1e6


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "startup.dat"
    else:
        print("usage: settle.py [DATA], or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        time, supply, current, design = read(path)
    except (OSError, ValueError) as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle_us(time, supply, current, design[-1]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
