#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys

import spectrum

DEVICE = r"@n\.xmix2\.{0}\.nsg13_lv_nmos\[{1}\]\s*=\s*(\S+)"


def read_log(text):
    """Tail current, tail gm and upper gm at the operating point, and the transimpedance at the wanted line."""
    found = {}
    for name, pattern in (("tail_current", DEVICE.format("xmt1", "ids")), ("tail_gm", DEVICE.format("xmt1", "gm")),
                          ("upper_gm", DEVICE.format("xmu1", "gm")), ("zt_re", r"^zt_re\s*=\s*(\S+)"),
                          ("zt_im", r"^zt_im\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.M | re.I)
        if not match:
            raise spectrum.DataError(f"the log has no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise spectrum.DataError(f"the log's {name} is not a number") from None
    if not all(math.isfinite(value) for value in found.values()) or found["tail_current"] <= 0:
        raise spectrum.DataError("the operating point is not usable")
    return found


def square_law_current(tail_current, tail_gm, upper_gm, if_volts, lo_volts):
    """Differential-mode current of both cells at the wanted line, for an ideal square-root-domain cell.

    Each cell steers upper_gm * v_IF * v_LO / C' with C' = 2 I / gm of its tail device, half of it at the sum
    frequency, and the differential-mode current is half the difference of the drain currents.
    """
    overdrive = 2 * tail_current / tail_gm
    per_cell = upper_gm * if_volts * lo_volts / overdrive / 2 / 2
    return 2 * per_cell


def figures(table, log):
    output = spectrum.lines_of(spectrum.one_period(table, "out_p") - spectrum.one_period(table, "out_n"))
    if_volts = abs(spectrum.lines_of(spectrum.one_period(table, "gate_if"))[spectrum.IF_LINE])
    lo_volts = abs(spectrum.lines_of(spectrum.one_period(table, "gate_lo"))[spectrum.LO_LINE])
    predicted = square_law_current(log["tail_current"], log["tail_gm"], log["upper_gm"], if_volts, lo_volts)
    transimpedance = abs(complex(log["zt_re"], log["zt_im"]))
    measured = abs(output[spectrum.WANTED])
    return {
        "sideband_dbm": spectrum.dbm(measured),
        "irr_db": spectrum.db(measured / abs(output[spectrum.IMAGE])),
        "gate_if_mv": if_volts * 1e3,
        "gate_lo_mv": lo_volts * 1e3,
        "square_law_db": spectrum.db(measured / (predicted * transimpedance)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Second-stage output against the square-law prediction.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        with open(os.path.join(arguments.folder, "run.log")) as handle:
            log = read_log(handle.read())
        result = figures(spectrum.read_table(os.path.join(arguments.folder, "mix2_block.dat")), log)
    except (OSError, spectrum.DataError) as error:
        print(f"mix2_block: {error}", file=sys.stderr)
        return 1
    return spectrum.print_figures(result, "mix2_block")


if __name__ == "__main__":
    sys.exit(main())
