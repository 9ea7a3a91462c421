#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

import spectrum

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = Path("build/signoff/modulator")
LIMITS = Path("signoff/modulator.limits.toml")
GFSK = RUN / "spec/model/tt/gfsk_spectrum.dat"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLES = 30
PLOTS = {
    "spectrum": "datasheet_spectrum.png",
    "corners": "datasheet_corners.png",
    "mismatch": "datasheet_mismatch.png",
    "gfsk": "datasheet_gfsk.png",
}
FINISHED = ("PASS", "OPEN", "FAIL")

# Lines marked on the output spectrum, by baseband bin
MARKED = {
    spectrum.WANTED: "wanted",
    spectrum.IMAGE: "image",
    spectrum.CARRIER: "carrier",
    spectrum.COUNTER_IM3: "CIM3",
}
POST_FIGURES = ("sideband_dbm", "irr_db", "carrier_dbc", "cim3_dbc")

# In-band mask of the GFSK record
CHANNEL_HZ = 1e6
NARROW_OFFSET_HZ = 550e3
NARROW_HZ = 100e3
NARROW_DBC = -20
SECOND_CHANNEL_DBM = -20
FAR_CHANNEL_DBM = -40

WIDTH_IN = 8.0
DPI = 100


class InputError(Exception):
    pass


# INPUTS

def read_values(path):
    """Rows of signoff's values.csv: row name to a list of (where, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise InputError(f"{path} line {number} does not have five fields")
        name, where, text, unit, netlist = row
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path} line {number} holds a value that is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path} line {number} holds a value that is not finite")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def at_corners(values, row):
    """The row's value at each corner, in the order of CORNERS."""
    found = {where: value for where, value, _, _ in values.get(row, [])}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise InputError(f"values.csv has no {row} at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def over_samples(values, row):
    """The row's value for samples 1 to SAMPLES at tt, in sample order."""
    found = {}
    for where, value, _, _ in values.get(row, []):
        match = re.fullmatch(r"tt sample (\d+)", where)
        if not match:
            raise InputError(f"values.csv has {row} at '{where}', which is not a tt sample")
        found[int(match.group(1))] = value
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise InputError(f"values.csv has {row} for {len(found)} samples, not for samples 1 to {SAMPLES}")
    return [found[sample] for sample in range(1, SAMPLES + 1)]


def read_limits(path):
    """Bounds of each row of the locked limits, by row name."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}") from None
    return {spec["name"]: spec for spec in table.get("spec", [])}


def bound(limits, row, side):
    if row not in limits or side not in limits[row]:
        raise InputError(f"the limits have no {side} for row {row}")
    return float(limits[row][side])


def read_post(path):
    """Figures that a post script printed as 'name = value'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path} prints {match.group(1)} as '{match.group(2)}'") from None
    return figures


def extracted_cells(folder):
    """Cells that signoff simulated from their extraction in one run folder, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise InputError(f"{path} does not start with signoff's list of cells")
    return sorted(match.group(1) for line in lines
                  if (match := re.fullmatch(r"\* (\w+), extracted by \w+", line.strip())))


def netlist_of(folders):
    """How the runs in folders were simulated, the same for all of them or an error."""
    kinds = {tuple(extracted_cells(folder)) for folder in folders}
    if len(kinds) != 1:
        raise InputError("the runs of one plot were not all simulated from the same netlists")
    extracted = kinds.pop()
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, other blocks schematic"


def output_lines(table):
    """dBm into the load of every bin of the band, from one coherent period of the output."""
    lines = spectrum.lines_of(spectrum.one_period(table, "out_p") - spectrum.one_period(table, "out_n"))
    return {bin: spectrum.dbm(abs(lines[bin])) for bin in spectrum.BAND_BINS}


def checked_spectrum(folder):
    """Band lines of the tx run in folder, after checking that its tx.dat gives what its post.log printed."""
    folder = Path(folder)
    try:
        table = spectrum.read_table(folder / "tx.dat")
        figures = spectrum.tx_figures(table)
    except spectrum.DataError as error:
        raise InputError(f"{folder}: {error}") from None
    printed = read_post(folder / "post.log")
    for name in POST_FIGURES:
        if name not in printed:
            raise InputError(f"{folder / 'post.log'} has no {name}")
        if abs(printed[name] - figures[name]) > 0.01:
            raise InputError(f"{folder / 'tx.dat'} gives {name} = {figures[name]:.4f}, "
                             f"but post.log printed {printed[name]:.4f}")
    return output_lines(table), figures


def read_gfsk(path):
    """Offset in Hz and dBm per 100 kHz of the model's GFSK spectrum. A first line of names is allowed."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise InputError(f"cannot read the GFSK spectrum {path}: {error.strerror}. It is written by the model "
                         "bench. Until that bench has run, leave the plot out with --leave-out gfsk "
                         "(make datasheet LEAVE_OUT=gfsk)") from None
    if lines and not is_number(lines[0][0]):
        lines = lines[1:]
    if len(lines) < 20:
        raise InputError(f"the GFSK spectrum {path} holds fewer than 20 points")
    try:
        rows = np.array([[float(word) for word in line] for line in lines])
    except ValueError:
        raise InputError(f"the GFSK spectrum {path} holds a point that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise InputError(f"the GFSK spectrum {path} does not have two columns")
    if not np.all(np.isfinite(rows)):
        raise InputError(f"the GFSK spectrum {path} holds a point that is not finite")
    offset, level = rows[:, 0], rows[:, 1]
    if np.any(np.diff(offset) <= 0):
        raise InputError(f"the GFSK spectrum {path} has offsets that do not increase")
    if offset[0] > -3 * CHANNEL_HZ or offset[-1] < 3 * CHANNEL_HZ:
        raise InputError(f"the GFSK spectrum {path} does not reach three channels off on both sides")
    return offset, level


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def mask(offset, peak_dbm):
    """Limit at each offset: 100 kHz at 550 kHz, then the channels two off and farther, and nothing elsewhere."""
    distance = np.abs(offset)
    narrow = np.abs(distance - NARROW_OFFSET_HZ) <= NARROW_HZ / 2
    return np.where(narrow, peak_dbm + NARROW_DBC,
                    np.where(distance < 1.5 * CHANNEL_HZ, np.nan,
                             np.where(distance < 2.5 * CHANNEL_HZ, SECOND_CHANNEL_DBM, FAR_CHANNEL_DBM)))


def worst(values, side):
    """Index and value of the worst entry: the least for a lower bound, the greatest for an upper one."""
    index = int(np.argmin(values)) if side == "min" else int(np.argmax(values))
    return index, values[index]


def run_label(tree):
    """The commit of the tree whose run is drawn, as the caption names it."""
    try:
        commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise InputError(f"cannot tell the commit of {tree}; name the run with --label") from None
    return f"signoff run of {commit}" + (" with local changes" if changes else "")


# PLOTS

def figure(rows=1, columns=1, height=4.5):
    plt.rcParams.update({"font.size": 9})
    drawing, axes = plt.subplots(rows, columns, figsize=(WIDTH_IN, height), dpi=DPI)
    return drawing, axes


def save(drawing, path, caption):
    drawing.text(0.01, 0.01, caption, fontsize=7.5, color="0.3", ha="left", va="bottom")
    drawing.tight_layout(rect=(0, 0.04, 1, 1))
    drawing.savefig(path, dpi=DPI)
    plt.close(drawing)


def draw_spectrum(lines, figures, path, caption):
    drawing, axes = figure()
    floor = -130
    frequencies = np.array([bin * spectrum.BASEBAND_HZ / 1e6 for bin in lines])
    levels = np.array(list(lines.values()))
    axes.vlines(frequencies, floor, levels, color="0.5", linewidth=1.2)
    axes.plot(frequencies, levels, "o", color="0.5", markersize=3)
    notes = {
        spectrum.WANTED: f"{figures['sideband_dbm']:.1f} dBm",
        spectrum.IMAGE: f"{-figures['irr_db']:.1f} dBc",
        spectrum.CARRIER: f"{figures['carrier_dbc']:.1f} dBc",
        spectrum.COUNTER_IM3: f"{figures['cim3_dbc']:.1f} dBc",
    }
    for bin, name in MARKED.items():
        frequency = bin * spectrum.BASEBAND_HZ / 1e6
        axes.vlines(frequency, floor, lines[bin], color="C0" if bin == spectrum.WANTED else "C3", linewidth=2)
        axes.annotate(f"{name}\n{notes[bin]}", (frequency, lines[bin]), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=8)
    axes.set_xlim(2300, 2500)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Line power into 100 ohm (dBm)")
    axes.set_title("Output spectrum, tt, one 18.75 MHz baseband tone")
    axes.grid(True, color="0.9")
    save(drawing, path, caption)


def draw_corners(sideband, image, limits, path, caption):
    drawing, (left, right) = figure(1, 2)
    places = np.arange(len(CORNERS))
    left.plot(places, sideband, "o-", color="C0")
    left.axhline(limits["sideband"], color="C3", linestyle="--", label=f"limit {limits['sideband']:g} dBm")
    left.set_ylabel("Wanted sideband (dBm)")
    left.set_title("Wanted sideband into 100 ohm")
    right.plot(places, image, "o-", color="C0")
    right.axhline(limits["irr"], color="C3", linestyle="--", label=f"limit {limits['irr']:g} dBc")
    right.plot([0], [limits["irr_typ"]], "_", color="C3", markersize=24, markeredgewidth=2,
               label=f"limit at tt {limits['irr_typ']:g} dBc")
    right.set_ylabel("Image rejection (dBc)")
    right.set_title("Image rejection")
    for axes, values in ((left, sideband), (right, image)):
        for place, value in zip(places, values):
            axes.annotate(f"{value:.1f}", (place, value), textcoords="offset points", xytext=(0, 6),
                          ha="center", fontsize=8)
        axes.set_xticks(places, CORNERS)
        axes.margins(y=0.2)
        axes.grid(True, color="0.9")
        axes.legend(loc="best", fontsize=8)
    save(drawing, path, caption)


def draw_mismatch(image, carrier, nominal, limits, path, caption):
    drawing, (left, right) = figure(1, 2)
    samples = np.arange(1, SAMPLES + 1)
    panels = (
        (left, image, "min", nominal["irr"], "Image rejection (dBc)", "Image rejection, 30 samples at tt",
         [(limits["irr_mismatch"], "limit"), (limits["irr_mismatch_stretch"], "stretch")]),
        (right, carrier, "max", nominal["carrier"], "Carrier (dBc)", "Carrier at 2.4 GHz, 30 samples at tt",
         [(limits["carrier_mismatch"], "limit")]),
    )
    for axes, values, side, typical, label, title, bounds in panels:
        axes.plot(samples, values, "o", color="C0", markersize=4)
        axes.axhline(typical, color="0.5", linestyle=":", label=f"tt without mismatch {typical:.1f}")
        for value, name in bounds:
            axes.axhline(value, color="C3" if name == "limit" else "C1", linestyle="--", label=f"{name} {value:g}")
        index, value = worst(values, side)
        late = index + 1 > SAMPLES * 2 / 3
        axes.annotate(f"worst {value:.1f}\n(sample {index + 1})", (samples[index], value),
                      textcoords="offset points", xytext=(-8 if late else 8, 0), ha="right" if late else "left",
                      va="center", fontsize=8)
        axes.set_xlabel("Mismatch sample")
        axes.set_ylabel(label)
        axes.set_title(title)
        axes.margins(y=0.15)
        axes.grid(True, color="0.9")
        axes.legend(loc="best", fontsize=8)
    save(drawing, path, caption)


def draw_gfsk(offset, level, path, caption):
    drawing, axes = figure()
    inside = np.abs(offset) <= CHANNEL_HZ / 2
    peak = float(np.max(level[inside]))
    axes.plot(offset / 1e6, level, color="C0", linewidth=1)
    axes.plot(offset / 1e6, mask(offset, peak), color="C3", linewidth=1.5, label="in-band mask")
    axes.set_xlabel("Offset from the channel centre (MHz)")
    axes.set_ylabel("Power in 100 kHz (dBm)")
    axes.set_title("1 Mb/s GFSK record against the in-band mask (-20 and -40 dBm are limits on 1 MHz)")
    axes.set_xlim(offset[0] / 1e6, offset[-1] / 1e6)
    axes.grid(True, color="0.9")
    axes.legend(loc="upper right", fontsize=8)
    save(drawing, path, caption)


# MAIN

def gather(tree, run, plots, gfsk_path, label):
    """Every input of the chosen plots, read and checked before anything is drawn."""
    report = run / "report.json"
    try:
        verdict = json.loads(report.read_text()).get("verdict")
    except (OSError, json.JSONDecodeError):
        raise InputError(f"{report} is missing or unreadable, so {run} holds no finished signoff run") from None
    if verdict not in FINISHED:
        raise InputError(f"the run in {run} ended {verdict}, which is not a whole signoff run")
    label = label or run_label(tree)
    values = read_values(run / "spec/values.csv")
    limits = read_limits(tree / LIMITS)
    tx = run / "spec/tx"
    work = {}
    if "spectrum" in plots:
        lines, figures = checked_spectrum(tx / "tt")
        work["spectrum"] = (draw_spectrum, (lines, figures),
                            f"tools/datasheet.py, tx at tt of the {label} ({netlist_of([tx / 'tt'])})")
    if "corners" in plots:
        bounds = {"sideband": bound(limits, "sideband", "min"), "irr": bound(limits, "irr", "min"),
                  "irr_typ": bound(limits, "irr_typ", "min")}
        netlist = netlist_of([tx / corner for corner in CORNERS])
        work["corners"] = (draw_corners, (at_corners(values, "sideband"), at_corners(values, "irr"), bounds),
                           f"tools/datasheet.py, tx at the four corners of the {label} ({netlist})")
    if "mismatch" in plots:
        bounds = {"irr_mismatch": bound(limits, "irr_mismatch", "min"),
                  "irr_mismatch_stretch": bound(limits, "irr_mismatch_stretch", "min"),
                  "carrier_mismatch": bound(limits, "carrier_mismatch", "max")}
        nominal = {"irr": at_corners(values, "irr")[0], "carrier": at_corners(values, "carrier")[0]}
        netlist = netlist_of([tx / f"tt_sample_{sample}" for sample in range(1, SAMPLES + 1)])
        work["mismatch"] = (draw_mismatch, (over_samples(values, "irr_mismatch"),
                                            over_samples(values, "carrier_mismatch"), nominal, bounds),
                            f"tools/datasheet.py, tx at 30 fixed-seed mismatch samples of the {label} ({netlist})")
    if "gfsk" in plots:
        offset, level = read_gfsk(gfsk_path)
        work["gfsk"] = (draw_gfsk, (offset, level), f"tools/datasheet.py, model bench at tt of the {label} (model)")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a finished signoff run of signoff/modulator.toml.")
    parser.add_argument("--tree", type=Path, default=ROOT, help="tree that holds the run (default: this one)")
    parser.add_argument("--gfsk", type=Path, help=f"GFSK spectrum of the model bench (default: TREE/{GFSK})")
    parser.add_argument("--leave-out", action="append", default=[], choices=sorted(PLOTS), metavar="PLOT",
                        help=f"a plot not to draw, by name ({', '.join(PLOTS)}); may be repeated")
    parser.add_argument("--label", help="how the captions name the run (default: the tree's commit)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default: doc)")
    arguments = parser.parse_args(argv)
    plots = [name for name in PLOTS if name not in arguments.leave_out]
    run = arguments.tree / RUN
    try:
        work = gather(arguments.tree, run, plots, arguments.gfsk or arguments.tree / GFSK, arguments.label)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in plots:
        draw, data, caption = work[name]
        path = arguments.out / PLOTS[name]
        draw(*data, path, caption)
        print(f"datasheet: {path}")
    for name in arguments.leave_out:
        print(f"datasheet: {name} left out by request")
    return 0


if __name__ == "__main__":
    sys.exit(main())
