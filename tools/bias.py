#!/usr/bin/env python3

import sys

import numpy as np

import spectrum

WINDOW = 1e-6
OUTPUTS = ("ib_lo", "ib_bb", "ib_m1")


def settled(table, name, window=WINDOW):
    """Mean of the named column over the last window of the run."""
    if name not in table:
        raise spectrum.DataError(f"the data has no column {name}")
    time = table["time"]
    if time[-1] - time[0] < 2 * window:
        raise spectrum.DataError(f"the run covers {time[-1] - time[0]:.3g} s, too short to settle")
    return float(np.mean(table[name][time >= time[-1] - window]))


def figures(table):
    result = {}
    for name in OUTPUTS:
        current = settled(table, name)
        design = settled(table, name.replace("ib_", "design_"))
        if not design > 0:
            raise spectrum.DataError(f"the design current of {name} is not positive")
        result[f"{name}_ua"] = current * 1e6
        result[f"{name}_ratio"] = current / design
    result["core_ua"] = settled(table, "core") * 1e6
    result["idd_ua"] = settled(table, "idd") * 1e6
    return result


def main(argv=None):
    return spectrum.post_script("bias", "Output currents of the bias block against their design values.", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
