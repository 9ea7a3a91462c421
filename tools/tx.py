#!/usr/bin/env python3

import sys

import numpy as np

import mix2_block
import saturation
import spectrum


def figures(table):
    output = spectrum.output_lines(table)
    result = spectrum.sideband_figures(output)
    wanted = output[spectrum.WANTED]
    strongest = max(output[bin] for bin in spectrum.BAND_BINS if bin != spectrum.WANTED)
    result.update({
        "cim3_dbc": spectrum.db(output[spectrum.COUNTER_IM3] / wanted),
        "if_cubic_dbc": spectrum.db(output[spectrum.IF_CUBIC] / wanted),
        "lo_dbm": spectrum.dbm(output[spectrum.LO_LINE]),
        "purity_db": spectrum.db(wanted / strongest),
    })

    # DESIGN FIGURES
    if "idd" in table:
        result["idd_ma"] = float(np.mean(spectrum.one_period(table, "idd"))) * 1e3
    if "mix2_dc" in table:
        load_current = wanted / spectrum.LOAD_OHM
        result["load_ratio"] = load_current / float(np.mean(spectrum.one_period(table, "mix2_dc")))
    if "gate_if" in table:
        result["if_gate_mv"] = float(np.abs(spectrum.lines_of(spectrum.one_period(table, "gate_if"))
                                            [spectrum.IF_LINE])) * 1e3
    if "node_if" in table:
        result["if_node_mv"] = float(np.abs(spectrum.lines_of(spectrum.one_period(table, "node_if"))
                                            [spectrum.IF_LINE])) * 1e3
    if "tail_i1" in table:
        readings = saturation.probe_readings(table, mix2_block.PROBES)
        margins = saturation.margins(table, mix2_block.DEVICES, readings)
        result["sat_margin_mv"] = min(margins.values()) * 1e3
    return result


def main(argv=None):
    return spectrum.post_script("tx", "Sideband figures of the modulator from one coherent baseband period.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
