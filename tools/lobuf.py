#!/usr/bin/env python3

import cmath
import math
import sys

import numpy as np

import spectrum

LO_LINE = spectrum.LO_LINE
LO_HD3 = 3 * spectrum.LO_LINE
SIDES = ("loi_p", "loi_n", "loq_p", "loq_n")


def figures(table):
    lines = {side: spectrum.lines_of(spectrum.one_period(table, side)) for side in SIDES}
    in_phase = lines["loi_p"] - lines["loi_n"]
    quadrature = lines["loq_p"] - lines["loq_n"]
    if not abs(in_phase[LO_LINE]) > 0 or not abs(quadrature[LO_LINE]) > 0:
        raise spectrum.DataError("an LO output has no line at 1.2 GHz")

    # The Q input lags I by 90 degrees, so a perfect buffer gives arg(I) - arg(Q) = +90
    lag = math.degrees(cmath.phase(in_phase[LO_LINE] / quadrature[LO_LINE]))
    hd3 = max(spectrum.db(abs(pair[LO_HD3]) / abs(pair[LO_LINE])) for pair in (in_phase, quadrature))

    # I + jQ turns forward. The third harmonic of a compressing pair turns backward and lands on the image.
    forward = spectrum.forward(in_phase[LO_LINE], quadrature[LO_LINE])
    backward_third = spectrum.backward(in_phase[LO_HD3], quadrature[LO_HD3])
    if abs(forward) < 0.25 * (abs(in_phase[LO_LINE]) + abs(quadrature[LO_LINE])):
        raise spectrum.DataError("the LO outputs do not turn forward, so I and Q are swapped or out of quadrature")
    return {
        "level_mv": float(np.mean([abs(lines[side][LO_LINE]) for side in SIDES])) * 1e3,
        "hd3_dbc": hd3,
        "hd3_backward_dbc": spectrum.db(abs(backward_third) / abs(forward)),
        "iq_amplitude_pct": (abs(in_phase[LO_LINE]) / abs(quadrature[LO_LINE]) - 1) * 100,
        "iq_phase_deg": (lag - 90 + 180) % 360 - 180,
        "idd_ma": float(np.mean(spectrum.one_period(table, "idd"))) * 1e3,
    }


def main(argv=None):
    return spectrum.post_script("lobuf", "Level, third harmonic and quadrature of the LO buffer outputs.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
