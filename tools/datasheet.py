#!/usr/bin/env python3

import argparse
import csv
import fnmatch
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

import spectrum
import tx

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

# Results tables, written between markers into the README and the datasheet
BUILD = Path("build/signoff")
TOP = "modulator"
CORE = "mix2"
PENDING = Path("signoff/pending")
BENCH_NETLISTS = {"model": "model", "logic": "RTL", "flow": "routed generator"}
NOT_JUDGED = "n/a"
PASSIVES = ("res", "cap", "hbt")
PARAMETERS = {"vbb": "Baseband common mode (V)"}
NO_FIGURE = "none"
MODEL_FIGURES = (
    ("model_sideband_dbm", "Wanted sideband, model", "dBm"),
    ("tx_sideband_dbm", "Wanted sideband, transistors", "dBm"),
    ("model_irr_db", "Image rejection, model", "dBc"),
    ("tx_irr_db", "Image rejection, transistors", "dBc"),
    ("model_carrier_dbc", "Carrier at 2.4 GHz, model", "dBc"),
    ("tx_carrier_dbc", "Carrier at 2.4 GHz, transistors", "dBc"),
    ("model_cim3_dbc", "Counter-intermodulation, model", "dBc"),
    ("tx_cim3_dbc", "Counter-intermodulation, transistors", "dBc"),
    ("mask_550k_dbc", "GFSK record, 100 kHz at 550 kHz", "dBc"),
    ("mask_2ch_dbm", "GFSK record, two channels off", "dBm"),
    ("mask_3ch_dbm", "GFSK record, three or more channels off", "dBm"),
)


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
        figures = tx.figures(table)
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


# TABLES

@dataclass
class Row:
    config: str
    name: str
    bench: str
    quantity: str
    about: str
    unit: str
    low: float
    high: float
    stretch: bool
    corners: list
    points: dict  # corner to the names of its points in values.csv, without the sample
    samples: int

    @property
    def key(self):
        return self.name if self.config == TOP else f"{self.config}:{self.name}"

    def margin(self, value):
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} is not valid TOML: {error}") from None


def config_names(tree):
    """Sign-off configurations of the tree, the modulator first."""
    names = sorted(path.stem for path in (tree / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if TOP not in names:
        raise InputError(f"{tree / 'signoff'} holds no {TOP}.toml")
    return [TOP] + [name for name in names if name != TOP]


def config_files(tree, config):
    """Path of one configuration, and its tables with those of the files that it includes first."""
    path = tree / "signoff" / f"{config}.toml"
    own = read_toml(path)
    included = own.get("include", [])
    included = [included] if isinstance(included, str) else included
    return path, [read_toml(tree / name) for name in included] + [own]


def read_corners(tree, config):
    """The corners of one configuration as they are written, those of the files that it includes first."""
    path, tables = config_files(tree, config)
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners or not all(corner.get("name") for corner in corners):
        raise InputError(f"{path} and the files that it includes name no corners, or a corner without a name")
    return corners


def read_config(tree, config):
    """Corner names and rows of one configuration, those of the files that it includes first."""
    path, tables = config_files(tree, config)
    corners = read_corners(tree, config)
    rows = [spec_row(config, spec, corners, path) for table in tables for spec in table.get("spec", [])]
    return [corner["name"] for corner in corners], rows


def typical(corners):
    """The corner that mismatch samples run at when a row names none, as signoff picks it."""
    for corner in corners:
        if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return corner["name"]
    return corners[0]["name"]


def spec_row(config, spec, corners, path):
    name = spec.get("name", "")
    bench, _, quantity = spec.get("figure", "").partition(".")
    if not name or not bench or not quantity:
        raise InputError(f"a row of {path} has no name, or no figure of the form BENCH.NAME")
    if spec.get("statistic", "worst") != "worst":
        raise InputError(f"row {name} of {path} takes the {spec['statistic']} of its samples, which no table shows")
    if "min" not in spec and "max" not in spec:
        raise InputError(f"row {name} of {path} has neither min nor max")
    known = [corner["name"] for corner in corners]
    samples = int(spec.get("samples", 0))
    chosen = list(dict.fromkeys(spec.get("corners") or ([typical(corners)] if samples else known)))
    if unknown := [corner for corner in chosen if corner not in known]:
        raise InputError(f"row {name} of {path} names the unknown corner {', '.join(unknown)}")

    # Points are named as signoff names them, the corner and then each condition of at in sorted order
    conditions = sorted(spec.get("at", {}).items())
    choices = [value if isinstance(value, list) else [value] for _, value in conditions]
    combinations = [" ".join(f"{key.lower()}={value}" for (key, _), value in zip(conditions, combination))
                    for combination in itertools.product(*choices)]
    points = {corner: [" ".join(filter(None, (corner, combination))) for combination in combinations]
              for corner in chosen}
    return Row(config, name, bench, quantity, spec.get("about", name), spec.get("unit", ""),
               spec.get("min"), spec.get("max"), bool(spec.get("stretch")), chosen, points, samples)


def point_of(row, where):
    """Corner, point and sample of one entry of values.csv, which must be a point that the row is judged at."""
    match = re.fullmatch(r"(.*?)(?: sample (\d+))?", where)
    base, sample = match.group(1), match.group(2)
    corner = next((corner for corner, names in row.points.items() if base in names), None)
    if corner is None or bool(sample) != bool(row.samples):
        raise InputError(f"values.csv has {row.key} at '{where}', which is not a point that the row is judged at")
    return corner, base, int(sample) if sample else None


def judge(row, entries):
    """Worst (value, sample) at each corner, worst (value, where) of all, and whether every value holds."""
    found = {}
    for where, value, unit, _ in entries:
        if unit != row.unit:
            raise InputError(f"values.csv gives {row.key} in '{unit}', and its row in '{row.unit}'")
        _, base, sample = point_of(row, where)
        found.setdefault(base, []).append((value, sample, where))
    for names in row.points.values():
        for base in names:
            if base not in found:
                raise InputError(f"values.csv has no {row.key} at {base}")
            counted = len({sample for _, sample, _ in found[base]})
            if row.samples and counted != row.samples:
                raise InputError(f"values.csv has {row.key} at {base} for {counted} samples, not {row.samples}")
    cells = {}
    for corner, names in row.points.items():
        points = [point for base in names for point in found[base]]
        value, sample, _ = min(points, key=lambda point: row.margin(point[0]))
        cells[corner] = (value, sample)
    every = [point for points in found.values() for point in points]
    value, _, where = min(every, key=lambda point: row.margin(point[0]))
    return cells, (value, where), all(row.margin(point[0]) >= 0 for point in every)


def read_pending(path):
    """Reasons of the open items that name a check (NAME:CHECK:ITEM), by key."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    reasons = {}
    for line in lines:
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and words[0].count(":") == 2:
            reasons[words[0]] = words[1].strip() if len(words) > 1 else ""
    return reasons


def pending_reason(pending, row):
    for key, reason in pending.items():
        name, check, item = key.split(":")
        if check == "spec" and fnmatch.fnmatchcase(row.config, name) and fnmatch.fnmatchcase(row.name, item):
            return reason
    return ""


def read_report(run):
    report = run / "report.json"
    try:
        data = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError):
        raise InputError(f"{report} is missing or unreadable, so {run} holds no finished signoff run") from None
    verdict = data.get("verdict") if isinstance(data, dict) else None
    if verdict not in FINISHED:
        raise InputError(f"the run in {run} ended {verdict}, which is not a whole signoff run")
    return data


def check_report(report, path, row, worst, met, reason):
    """The run's report.json must give the same worst value, verdict and open item as values.csv and the tree."""
    figures = report.get("figures", {})
    printed = figures.get(f"spec.{row.name}", figures.get(f"spec.{row.name}.schematic"))
    items = {item.get("name"): item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    item = items.get(row.name)
    if worst is None and printed is not None:
        raise InputError(f"{path} gives {row.key} as {printed}, but values.csv has no figure for it")
    if worst is not None:
        if not isinstance(printed, (int, float)):
            raise InputError(f"{path} gives no figure spec.{row.name}, but values.csv has {row.key}")
        if abs(printed - worst) > 1e-4 * max(1.0, abs(worst)):
            raise InputError(f"{path} gives {row.key} as {printed}, but its worst value in values.csv is {worst}")
        if not row.stretch and (item is None or (item.get("status") == "pass") != met):
            said = item.get("status") if item else "nothing"
            raise InputError(f"{path} says {said} for {row.key}, which values.csv has {'met' if met else 'missed'}")
    if item and item.get("pending") and item["pending"] != reason:
        raise InputError(f"{path} holds {row.key} open with a reason that the tree's signoff/pending does not give, "
                         "so the tree is not the one that was run")


def cells_netlist(config, folders):
    """How the run folders of one bench were simulated, the same for all of them or an error."""
    kinds = {tuple(extracted_cells(folder)) for folder in folders}
    if len(kinds) != 1:
        raise InputError(f"the runs in {folders[0].parent} were not all simulated from the same netlists")
    extracted = kinds.pop()
    if not extracted:
        return "schematic"
    if config == TOP and extracted == (CORE,):
        return "extracted core"
    return f"{', '.join(extracted)} extracted"


def bench_netlist(run, config, bench):
    if bench in BENCH_NETLISTS:
        return BENCH_NETLISTS[bench]
    folder = run / "spec" / bench
    folders = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not folders:
        raise InputError(f"{folder} holds no run folders")
    return cells_netlist(config, folders)


def figure_text(value, unit):
    if not unit and float(value).is_integer():
        text = f"{value:.0f}"
    else:
        text = f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}"
    return text.lstrip("-") if not text.strip("-0.") else text


def limit_text(row):
    bounds = [f"{sign} {bound:g}" for sign, bound in ((">=", row.low), ("<=", row.high)) if bound is not None]
    return " and ".join(bounds) + f" {row.unit}" * bool(row.unit)


def status_text(row, met, reason, missing):
    words = ["stretch"] if row.stretch else []
    if missing:
        words.append("not built" if reason.lower().startswith("not built") else "no figure")
    else:
        words.append("met" if met else "missed")
    return ", ".join(words + ["pending"] * bool(reason))


def gather_model(run, rows, values, corners):
    """Figures of the model bench at each corner, or None where the run has no model bench."""
    folder = run / "spec" / "model"
    judged = [row for row in rows if row.bench == "model"]
    if not folder.is_dir():
        if any(values.get(row.name) for row in judged):
            raise InputError(f"values.csv has figures of the model bench, but {folder} is missing")
        return None
    chosen = [corner for corner in corners if any(corner in row.corners for row in judged)] or corners
    figures = {}
    for corner in chosen:
        path = folder / corner / "command.log"
        printed = read_post(path)
        if missing := [name for name, _, _ in MODEL_FIGURES if name not in printed]:
            raise InputError(f"{path} has no {', '.join(missing)}")

        # The figures that rows judge must be the ones that the table shows
        for row in judged:
            for where, value, _, _ in values.get(row.name, []):
                if where == corner and abs(printed.get(row.quantity, math.inf) - value) > 1e-4 * max(1.0, abs(value)):
                    raise InputError(f"{path} does not print the {row.quantity} = {value} that values.csv has for "
                                     f"{row.key} at {corner}")
        figures[corner] = printed
    transistors = cells_netlist(TOP, [folder / corner for corner in chosen])
    return {"corners": chosen, "figures": figures, "transistors": transistors}


def gather_tables(tree, label, allowed):
    """Rows of the results table, figures of the model table and the tables of the configurations that run at
    corners of their own, read and checked before anything is written."""
    pending = read_pending(tree / PENDING)
    corners, rows, model, own = [], [], None, {}
    unused = set(allowed)
    top = set(read_config(tree, TOP)[0])
    for config in config_names(tree):
        run = tree / BUILD / config
        report = read_report(run)
        values = read_values(run / "spec/values.csv")
        names, specs = read_config(tree, config)
        if set(names) <= top:
            corners += [corner for corner in names if corner not in corners]
            table = rows
        else:
            own[config] = {"corners": read_corners(tree, config), "rows": []}
            table = own[config]["rows"]
        if stray := sorted(set(values) - {row.name for row in specs}):
            raise InputError(f"{run / 'spec/values.csv'} has rows that {config}.toml does not define: "
                             f"{', '.join(stray)}")
        for row in specs:
            reason = pending_reason(pending, row)
            entries = values.get(row.name)
            if entries and row.key in allowed:
                raise InputError(f"{row.key} has figures in this run, so drop it from --allow-missing")
            if not entries and row.key not in allowed and not reason.lower().startswith("not built"):
                raise InputError(f"{run / 'spec/values.csv'} has no figure for row {row.key}. If the run cannot "
                                 f"have it, name it with --allow-missing {row.key} (make ALLOW_MISSING={row.key})")
            unused.discard(row.key)
            if entries:
                cells, worst, met = judge(row, entries)
                netlist = bench_netlist(run, config, row.bench)
            else:
                cells, worst, met = {}, (None, None), False
                netlist = BENCH_NETLISTS.get(row.bench, NO_FIGURE)
            check_report(report, run / "report.json", row, worst[0], met, reason)
            table.append({"row": row, "cells": cells, "netlist": netlist, "run": f"{label}, {row.bench}",
                          "status": status_text(row, met, reason, not entries)})
        if config == TOP:
            model = gather_model(run, specs, values, names)
    if unused:
        raise InputError(f"--allow-missing names {', '.join(sorted(unused))}, which is no row of the configurations")
    return {"corners": corners, "rows": rows, "model": model, "own": own, "label": label}


def markdown(header, lines):
    rows = [header, ["---"] * len(header)] + lines
    return "\n".join("| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows)


def corner_text(entry, corner):
    row = entry["row"]
    if corner not in row.corners:
        return NOT_JUDGED
    if corner not in entry["cells"]:
        return NO_FIGURE
    value, sample = entry["cells"][corner]
    return figure_text(value, row.unit) + f" (sample {sample})" * (sample is not None)


def results_block(tables, full):
    """The results table, with every column for the datasheet or a shorter set for the README."""
    corners = tables["corners"]
    header = ["Row"] + ["Figure"] * full + ["Limit", *corners, "Netlist"] + ["Run"] * full + ["Status"]
    lines = []
    for entry in tables["rows"]:
        row = entry["row"]
        lines.append([row.key] + [row.about] * full + [limit_text(row)] + [corner_text(entry, c) for c in corners]
                     + [entry["netlist"]] + [entry["run"]] * full + [entry["status"]])
    words = (f"Written by `make datasheet` from the {tables['label']}. A corner column gives the row's worst value "
             f"there, with the sample for a mismatch row, and {NOT_JUDGED} marks a corner at which the row is not "
             "judged")
    if any(not entry["cells"] for entry in tables["rows"]):
        words += f". A row marked {NO_FIGURE} has no figure in this run"
    return words + "." + "\n\n" + markdown(header, lines)


def model_block(tables):
    model = tables["model"]
    if model is None:
        return f"The {tables['label']} holds no run of the model bench, so its figures are not tabulated yet."
    lines = [[words, unit, "model" if name.startswith(("model_", "mask_")) else model["transistors"]]
             + [f"{model['figures'][corner][name]:.2f}" for corner in model["corners"]]
             for name, words, unit in MODEL_FIGURES]
    return (f"Written by `make datasheet` from the model bench of the {tables['label']}.\n\n"
            + markdown(["Figure", "Unit", "Netlist", *model["corners"]], lines))


def conditions_text(corner):
    """Process, supply, temperature and passives of a corner as it is written."""
    passives = [corner.get(part, "typical") for part in PASSIVES]
    if len(set(passives)) > 1:
        passives = [", ".join(f"{part} {value}" for part, value in zip(PASSIVES, passives))]
    return [corner.get("process", ""), f"{corner.get('vdd', '')}", f"{corner.get('temp', '')}", passives[0]]


def own_block(config, table, label):
    """Table of a configuration that runs at corners of its own: a line for each corner, a column for each row."""
    corners, entries = table["corners"], table["rows"]
    parameters = list(dict.fromkeys(name for corner in corners for name in corner.get("params", {})))
    header = ["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"]
    header += [PARAMETERS.get(name, name) for name in parameters]
    for entry in entries:
        row = entry["row"]
        header.append(f"{row.name} ({'stretch, ' * row.stretch}{limit_text(row)})")
    lines = []
    for corner in corners:
        line = [corner["name"], *conditions_text(corner)]
        line += [f"{corner.get('params', {}).get(name, '')}" for name in parameters]
        line += [corner_text(entry, corner["name"]) for entry in entries]
        lines.append(line)

    misses = []
    for entry in entries:
        row = entry["row"]
        missed = [corner for corner, (value, _) in entry["cells"].items() if row.margin(value) < 0]
        if missed or not entry["cells"]:
            misses.append(f"{row.name} is {entry['status']}" + f" at {', '.join(missed)}" * bool(missed))
    netlists = " and the ".join(sorted({entry["netlist"] for entry in entries}))
    words = (f"Written by `make datasheet` from the {label}, configuration {config}, whose runs simulated the "
             f"{netlists}. A figure is the row's worst value at that corner, and {NOT_JUDGED} marks a corner at which "
             "the row is not judged.")
    summary = f"Rows not met: {'; '.join(misses)}." if misses else "Every row is met wherever it is judged."
    return f"{words}\n\n{markdown(header, lines)}\n\n{summary}"


def marker(block, end):
    return f"<!-- make datasheet: {block} {'end' if end else 'start'} -->"


def between_markers(text, block, content, path):
    """text with what stands between the block's two markers replaced by content."""
    start, end = marker(block, False), marker(block, True)
    if (text.count(start), text.count(end)) != (1, 1):
        raise InputError(f"{path} must hold '{start}' and '{end}' once each, and holds them "
                         f"{text.count(start)} and {text.count(end)} times")
    head, rest = text.split(start)
    if end not in rest:
        raise InputError(f"{path} holds '{end}' before '{start}'")
    tail = rest.split(end)[1]
    return f"{head}{start}\n\n{content}\n\n{end}{tail}"


def documents_with_tables(tables, readme, datasheet):
    """New text of the README (shorter columns) and of the datasheet (every column), by path."""
    texts = {}
    for path, full in ((readme, False), (datasheet, True)):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise InputError(f"cannot read {path}: {error.strerror}") from None
        text = between_markers(text, "results", results_block(tables, full), path)
        text = between_markers(text, "model", model_block(tables), path)
        if full:
            for config, table in tables.get("own", {}).items():
                text = between_markers(text, config, own_block(config, table, tables["label"]), path)
        texts[path] = text
    return texts


# MAIN

def gather(tree, run, plots, gfsk_path, label):
    """Every input of the chosen plots, read and checked before anything is drawn."""
    read_report(run)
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
    parser = argparse.ArgumentParser(description="Datasheet plots and results tables from a finished signoff run.")
    parser.add_argument("--tree", type=Path, default=ROOT, help="tree that holds the run (default: this one)")
    parser.add_argument("--gfsk", type=Path, help=f"GFSK spectrum of the model bench (default: TREE/{GFSK})")
    parser.add_argument("--leave-out", action="append", default=[], choices=sorted([*PLOTS, "tables"]), metavar="PART",
                        help=f"a plot not to draw, by name ({', '.join(PLOTS)}), or tables; may be repeated")
    parser.add_argument("--allow-missing", action="append", default=[], metavar="ROW",
                        help="a row that the run may lack, as the table names it (mix2:sideband); may be repeated")
    parser.add_argument("--label", help="how the captions and tables name the run (default: the tree's commit)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default: doc)")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md", help="README that takes the short tables")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md",
                        help="datasheet that takes the full tables")
    arguments = parser.parse_args(argv)
    plots = [name for name in PLOTS if name not in arguments.leave_out]
    run = arguments.tree / RUN
    try:
        label = arguments.label or run_label(arguments.tree)
        work = gather(arguments.tree, run, plots, arguments.gfsk or arguments.tree / GFSK, label)
        texts = {}
        if "tables" not in arguments.leave_out:
            tables = gather_tables(arguments.tree, label, set(arguments.allow_missing))
            texts = documents_with_tables(tables, arguments.readme, arguments.datasheet)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in plots:
        draw, data, caption = work[name]
        path = arguments.out / PLOTS[name]
        draw(*data, path, caption)
        print(f"datasheet: {path}")
    for path, text in texts.items():
        path.write_text(text)
        print(f"datasheet: results tables in {path}")
    for name in arguments.leave_out:
        print(f"datasheet: {name} left out by request")
    return 0


if __name__ == "__main__":
    sys.exit(main())
