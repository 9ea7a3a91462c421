#!/usr/bin/env python3

import argparse
import math
import os
import sys
from collections import namedtuple

import numpy as np

# Device columns of the bench, for L of 0.13, 0.3 and 0.35 um
LENGTHS = ("l013", "l030", "l035")

# Overdrives at which the design runs each length (mix2 tails and uppers, mix1 quads, cascodes)
OVERDRIVES = {"l013": (0.13, 0.15), "l030": (0.2,), "l035": (0.17,)}
COMPARISON = 0.4

# The window starts where sqrt(Id) is steepest. Below that point the kit's devices are in moderate inversion,
# where the current rises faster than any square law, and the form of the fit does not apply.
SPAN = 0.3

FILES = {"": "square_law.dat", "_cold": "square_law_cold.dat", "_hot": "square_law_hot.dat"}

SWEEP = "v-sweep"

Fit = namedtuple("Fit", "k vt theta worst_error start")


class DataError(Exception):
    pass


def read_sweep(path):
    """Columns of an ngspice DC sweep written by wrdata with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path} holds no points")
    names = lines[0]
    if names[0] != SWEEP or len(set(names)) != len(names):
        raise DataError(f"{path} does not start with a header of distinct names beginning with {SWEEP}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise DataError(f"{path} holds a point that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path} holds a point that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DataError(f"{path} has a sweep that does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def model(overdrive, k, theta):
    return k * overdrive ** 2 / (1 + theta * overdrive)


def coefficients(overdrive, current):
    """K and theta at a fixed threshold, by least squares in relative error.

    Id (1 + theta v) = K v^2 is linear in K and theta. Each row is divided by Id (1 + theta v) of the pass
    before, so that the residual is the model's own relative error."""
    weights = np.ones_like(current)
    for _ in range(4):
        matrix = np.column_stack([overdrive ** 2, -overdrive * current]) / (current * weights)[:, None]
        (k, theta), *_ = np.linalg.lstsq(matrix, 1 / weights, rcond=None)
        weights = 1 + theta * overdrive
        if np.any(weights <= 0):
            raise DataError("the fitted theta turns the model's denominator negative in the window")
    return k, theta


def relative_errors(overdrive, current, k, theta):
    return model(overdrive, k, theta) / current - 1


def rms_error(vgs, current, vt):
    overdrive = vgs - vt
    try:
        k, theta = coefficients(overdrive, current)
    except DataError:
        return math.inf
    return float(np.sqrt(np.mean(relative_errors(overdrive, current, k, theta) ** 2)))


def best_threshold(vgs, current):
    """Threshold that gives the least relative error for a fixed set of points: a grid, then golden sections."""
    upper = vgs[0] - 1e-4
    grid = np.linspace(upper - 0.5, upper, 201)
    errors = [rms_error(vgs, current, vt) for vt in grid]
    index = int(np.argmin(errors))
    if not math.isfinite(errors[index]):
        raise DataError("no threshold fits the points in the window")
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if rms_error(vgs, current, left) < rms_error(vgs, current, right):
            high = right
        else:
            low = left
    return (low + high) / 2


def window_start(vgs, current):
    """Gate voltage at which sqrt(Id) rises most steeply."""
    root = np.sqrt(np.clip(current, 0, None))
    slope = np.gradient(root, vgs)
    index = int(np.argmax(slope))
    if not slope[index] > 0:
        raise DataError("the current does not rise with the gate voltage")
    return float(vgs[index])


def fit(vgs, current, span=SPAN):
    """K, Vt and theta of Id = K (Vgs - Vt)^2 / (1 + theta (Vgs - Vt)) over span volts of Vgs from the window start."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    start = window_start(vgs, current)
    if start + span > vgs[-1] + 1e-9:
        raise DataError(f"the sweep ends at {vgs[-1]:.3f} V, before the window from {start:.3f} V is complete")
    inside = (vgs >= start - 1e-9) & (vgs <= start + span + 1e-9)
    if np.count_nonzero(inside) < 20:
        raise DataError("fewer than 20 points lie in the window")
    if np.any(current[inside] <= 0) or np.any(np.diff(current[inside]) <= 0):
        raise DataError("the current in the window is not positive and rising")
    vt = best_threshold(vgs[inside], current[inside])
    overdrive = vgs[inside] - vt
    k, theta = coefficients(overdrive, current[inside])
    worst = float(np.max(np.abs(relative_errors(overdrive, current[inside], k, theta))))
    return Fit(float(k), float(vt), float(theta), worst, start)


def overdrive_at_veff(vgs, current, vt, veff):
    """Vgs - Vt of the fit at the bias where the device's own 2 Id / gm equals veff."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    conducting = current > 1e-4 * np.max(current)
    vgs, current = vgs[conducting], current[conducting]
    gm = np.gradient(current, vgs)
    if np.any(gm <= 0):
        raise DataError("the current does not rise with the gate voltage")
    effective = 2 * current / gm
    start = int(np.argmin(effective))
    rising = effective[start:]
    above = np.nonzero(rising >= veff)[0]
    if len(above) == 0 or above[0] == 0:
        raise DataError(f"2 Id / gm does not pass through {veff * 1e3:.0f} mV in the sweep")
    index = start + int(above[0])
    fraction = (veff - effective[index - 1]) / (effective[index] - effective[index - 1])
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]) - vt)


def figures(tables):
    """Printed figures from the sweeps at the corner's temperature ("") and at -40 and 85 C ("_cold", "_hot")."""
    result = {}
    for suffix, table in tables.items():
        if SWEEP not in table:
            raise DataError(f"the sweep{suffix or ' at the corner temperature'} has no {SWEEP} column")
        for tag in LENGTHS:
            column = f"id_{tag}"
            if column not in table:
                raise DataError(f"the sweep{suffix or ' at the corner temperature'} has no column {column}")
            found = fit(table[SWEEP], table[column])
            result[f"k_ma_v2_{tag}{suffix}"] = found.k * 1e3
            result[f"vt_v_{tag}{suffix}"] = found.vt
            result[f"theta_per_v_{tag}{suffix}"] = found.theta
            result[f"fit_error_pct_{tag}{suffix}"] = found.worst_error * 100
            if suffix:
                continue
            result[f"window_overdrive_mv_{tag}"] = (found.start - found.vt) * 1e3
            # The drain current falls short by (1 + theta C)^-1. A quarter-square quad converts as f''(C),
            # which falls as (1 + theta C)^-3.
            for overdrive in OVERDRIVES[tag] + (COMPARISON,):
                name = f"{tag}_{round(overdrive * 1e3)}mv"
                result[f"current_factor_{name}"] = 1 / (1 + found.theta * overdrive)
                result[f"quad_factor_{name}"] = (1 + found.theta * overdrive) ** -3
            for overdrive in OVERDRIVES[tag]:
                at_bias = overdrive_at_veff(table[SWEEP], table[column], found.vt, overdrive)
                result[f"fit_overdrive_mv_{tag}_{round(overdrive * 1e3)}mv"] = at_bias * 1e3
    return result


def print_figures(result):
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"square_law: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Square-law fit with a velocity-saturation term, from the square_law bench.")
    parser.add_argument("folder", nargs="?", help="run folder holding the three sweeps (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        tables = {suffix: read_sweep(os.path.join(folder, name)) for suffix, name in FILES.items()}
        result = figures(tables)
    except DataError as error:
        print(f"square_law: {error}", file=sys.stderr)
        return 1
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())
