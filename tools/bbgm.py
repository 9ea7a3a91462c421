#!/usr/bin/env python3

import sys

import numpy as np

import spectrum

TONE = 1
THIRD = 3
PAIRS = (("bbi_p", "bbi_n"), ("bbq_p", "bbq_n"))
# Each tail sink with the input pin whose trough it must survive
TAILS = (("ip", "bb_ip"), ("in", "bb_in"), ("qp", "bb_qp"), ("qn", "bb_qn"))


def figures(table):
    sampled = {name: spectrum.one_period(table, name) for name in table if name != "time"}
    for pair in PAIRS:
        for name in pair:
            if name not in sampled:
                raise spectrum.DataError(f"the data has no column {name}")

    levels, thirds, offsets = [], [], []
    for plus, minus in PAIRS:
        difference = sampled[plus] - sampled[minus]
        lines = spectrum.lines_of(difference)
        if not abs(lines[TONE]) > 0:
            raise spectrum.DataError(f"{plus} and {minus} carry no baseband tone")
        thirds.append(spectrum.db(abs(lines[THIRD]) / abs(lines[TONE])))
        offsets.append(float(np.mean(difference)))
        levels += [abs(spectrum.lines_of(sampled[name])[TONE]) for name in (plus, minus)]

    result = {
        "level_mv": float(np.mean(levels)) * 1e3,
        "hd3_dbc": max(thirds),
        "offset_mv": max(offsets, key=abs) * 1e3,
    }
    for tail, pin in TAILS:
        margin = f"margin_{tail}"
        if margin not in sampled or pin not in sampled:
            raise spectrum.DataError(f"the data has no column {margin} or {pin}")
        trough = int(np.argmin(sampled[pin]))
        result[f"tail_{tail}_margin_mv"] = float(sampled[margin][trough]) * 1e3
    return result


def main(argv=None):
    return spectrum.post_script("bbgm", "Level, third harmonic, offset and tail headroom of bbgm.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
