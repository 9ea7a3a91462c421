#!/usr/bin/env python3

import sys

import numpy as np

import spectrum

IF_NODES = ("ifi_p", "ifi_n", "ifq_p", "ifq_n")
QUAD_DEVICES = tuple(f"ids_{quad}{number}" for quad in "abcd" for number in range(1, 5))
# Vds - Vdsat columns of each device kind
SATURATION = {
    "quad": tuple(f"sat_{quad}{number}" for quad in "abcd" for number in range(1, 5)),
    "tail": ("sat_tail",),
    "source": ("sat_pi1", "sat_pi2", "sat_pq1", "sat_pq2"),
}
IF_IMAGE = 63
IF_COUNTER_IM3 = 61


def complex_lines(samples):
    """Complex peak amplitude of each line of one coherent period of a complex signal, by signed bin."""
    return np.fft.fft(samples) / len(samples)


def smallest_current_ratio(table):
    """Smallest instantaneous drain current over its own mean, across the quad devices, over one period."""
    ratios = []
    for name in QUAD_DEVICES:
        current = spectrum.one_period(table, name)
        mean = float(np.mean(current))
        if not mean > 0:
            raise spectrum.DataError(f"{name} has no positive mean current")
        ratios.append(float(np.min(current)) / mean)
    return min(ratios)


def saturation_margins(table):
    """Smallest Vds - Vdsat over one period of each device kind, in mV."""
    return {f"{kind}_margin_mv": min(float(np.min(spectrum.one_period(table, name))) for name in names) * 1e3
            for kind, names in SATURATION.items()}


def figures(table):
    nodes = {name: spectrum.one_period(table, name) for name in IF_NODES}
    levels = [abs(spectrum.lines_of(samples)[spectrum.IF_LINE]) for samples in nodes.values()]
    if_complex = complex_lines(nodes["ifi_p"] - nodes["ifi_n"] + 1j * (nodes["ifq_p"] - nodes["ifq_n"]))
    wanted = abs(if_complex[spectrum.IF_LINE])
    if not wanted > abs(if_complex[-spectrum.IF_LINE]):
        raise spectrum.DataError("the complex IF turns the wrong way, so I and Q are swapped or inverted")
    result = {
        "if_node_mv": min(levels) * 1e3,
        "if_gate_mv": abs(spectrum.lines_of(spectrum.one_period(table, "gate_if"))[spectrum.IF_LINE]) * 1e3,
        "image_dbc": spectrum.db(abs(if_complex[IF_IMAGE]) / wanted),
        "cim3_dbc": spectrum.db(abs(if_complex[IF_COUNTER_IM3]) / wanted),
        "carrier_dbc": spectrum.db(abs(if_complex[spectrum.LO_LINE]) / wanted),
        "lo_mv": abs(spectrum.lines_of(spectrum.one_period(table, "lo"))[spectrum.LO_LINE]) * 1e3,
        "gate_lo_mv": abs(spectrum.lines_of(spectrum.one_period(table, "gate_lo"))[spectrum.LO_LINE]) * 1e3,
        "min_current_ratio": smallest_current_ratio(table),
        "idd_ma": float(np.mean(spectrum.one_period(table, "idd"))) * 1e3,
        "if_cm_v": float(np.mean(sum(nodes.values()))) / len(nodes),
    }
    result.update(saturation_margins(table))
    return result


def main(argv=None):
    return spectrum.post_script("mix1", "First-stage IF level, spectrum and quad currents from one baseband period.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
