#!/usr/bin/env python3

import math
import sys

import numpy as np

import saturation
import spectrum

Device = saturation.Device

# Every device of mix2 by the nets of its drain, gate and source, so that an extracted netlist reads the same
DEVICES = (
    Device("XMT1", "tail_i1", "gl1", "0", "tail"),
    Device("XMT2", "tail_i2", "gl2", "0", "tail"),
    Device("XMT3", "tail_q1", "gl3", "0", "tail"),
    Device("XMT4", "tail_q2", "gl4", "0", "tail"),
    Device("XMU1", "casc_ip", "gu1", "tail_i1", "upper"),
    Device("XMU2", "casc_in", "gu2", "tail_i1", "upper"),
    Device("XMU3", "casc_ip", "gu3", "tail_i2", "upper"),
    Device("XMU4", "casc_in", "gu4", "tail_i2", "upper"),
    Device("XMU5", "casc_qn", "gu5", "tail_q1", "upper"),
    Device("XMU6", "casc_qp", "gu6", "tail_q1", "upper"),
    Device("XMU7", "casc_qn", "gu7", "tail_q2", "upper"),
    Device("XMU8", "casc_qp", "gu8", "tail_q2", "upper"),
    Device("XMC1", "rf_p", "vdd", "casc_ip", "cascode"),
    Device("XMC2", "rf_n", "vdd", "casc_in", "cascode"),
    Device("XMC3", "rf_p", "vdd", "casc_qp", "cascode"),
    Device("XMC4", "rf_n", "vdd", "casc_qn", "cascode"),
)

# Tails and uppers share one geometry, so they share their threshold probes
SHORT_PROBES = [(f"pa{index}", f"sa{index}") for index in range(5)]
PROBES = {
    "tail": SHORT_PROBES,
    "upper": SHORT_PROBES,
    "cascode": [(f"pc{index}", f"sc{index}") for index in range(5)],
}


def line(table, name, bin):
    return spectrum.lines_of(spectrum.one_period(table, name))[bin]


def load_femtofarads(table, node, current, bin):
    """Capacitance that a pin presents at one line, from its voltage and the current into it."""
    voltage = line(table, node, bin)
    if not abs(voltage) > 0:
        raise spectrum.DataError(f"{node} carries no line at bin {bin}")
    admittance = line(table, current, bin) / voltage
    return admittance.imag / (2 * math.pi * bin * spectrum.BASEBAND_HZ) * 1e15


def figures(table, devices=DEVICES, probes=PROBES):
    result = spectrum.sideband_figures(spectrum.output_lines(table))
    readings = saturation.probe_readings(table, probes)
    margins = saturation.margins(table, devices, readings)
    result.update({
        "gate_if_mv": abs(line(table, "gu1", spectrum.IF_LINE)) * 1e3,
        "gate_lo_mv": abs(spectrum.lines_of(spectrum.one_period(table, "gl1") - spectrum.one_period(table, "gl2"))
                          [spectrum.LO_LINE]) * 1e3,
        "if_node_mv": abs(line(table, "if_node", spectrum.IF_LINE)) * 1e3,
        "if_load_ff": load_femtofarads(table, "if_node", "if_load", spectrum.IF_LINE),
        "lo_node_mv": abs(line(table, "lo_node", spectrum.LO_LINE)) * 1e3,
        "lo_load_ff": load_femtofarads(table, "lo_node", "lo_load", spectrum.LO_LINE),
        "idd_ma": float(np.mean(spectrum.one_period(table, "idd"))) * 1e3,
        "sat_margin_mv": min(margins.values()) * 1e3,
    })
    for kind in sorted({device.kind for device in devices}):
        result[f"sat_{kind}_mv"] = min(margins[device.name] for device in devices if device.kind == kind) * 1e3
    return result


def main(argv=None):
    return spectrum.post_script("mix2_block", "Second-stage block figures from one coherent baseband period.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
