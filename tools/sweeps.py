#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import subprocess
import sys
from pathlib import Path

from crossings import CrossingError, parse_figures
from decks import DeckError, deck_parameter
import notes

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/modulator.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
OUTPUT = ROOT / "build" / "sweeps"
NOTES = ROOT / "doc" / "design_notes.md"
START = "<!-- make lo-sweeps: start -->"
END = "<!-- make lo-sweeps: end -->"

# Bench, deck parameter, scale factors on the deck's own value, and the figures in the table
SWEEPS = (
    ("mix1", "lo_node", (1.0, 1.35, 1.5),
     ("gate_lo_mv", "if_gate_mv", "cim3_dbc", "image_dbc", "min_current_ratio", "quad_margin_mv",
      "source_margin_mv")),
    ("mix2_block", "alo", (1.0, 1.2, 1.5),
     ("gate_lo_mv", "sideband_dbm", "irr_db", "carrier_dbc", "sat_tail_mv", "sat_upper_mv", "idd_ma")),
)


class SweepError(Exception):
    pass


def values_of(nominal, scales):
    return [float(f"{nominal * scale:.6g}") for scale in scales]


def folder_name(corner, parameter, value):
    """The run folder that signoff sim gives one corner and one swept value."""
    return f"{corner}_{parameter}_{value:g}"


def collect(root, bench, parameter, values, corners=CORNERS):
    """Figures of every corner and value, from each run's post.log; a missing run or figure fails."""
    found = {}
    for corner in corners:
        for value in values:
            path = root / "spec" / bench / folder_name(corner, parameter, value) / "post.log"
            try:
                figures = parse_figures(path.read_text())
            except OSError:
                raise SweepError(f"{bench} at {corner}, {parameter} = {value:g}: no figures ({path})") from None
            except CrossingError as error:
                raise SweepError(f"{bench} at {corner}, {parameter} = {value:g}: {error}") from None
            if not figures:
                raise SweepError(f"{bench} at {corner}, {parameter} = {value:g}: no figures")
            found[corner, value] = {name: values_found[-1] for name, values_found in figures.items()}
            if not all(math.isfinite(number) for number in found[corner, value].values()):
                raise SweepError(f"{bench} at {corner}, {parameter} = {value:g}: a figure is not finite")
    return found


def table(bench, parameter, values, scales, names, found, corners=CORNERS):
    lines = [f"| {bench}, {parameter} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        for value, scale in zip(values, scales):
            cells = []
            for corner in corners:
                figures = found[corner, value]
                if name not in figures:
                    raise SweepError(f"{bench} at {corner}, {parameter} = {value:g} printed no {name}")
                cells.append(f"{figures[name]:.4g}")
            lines.append(f"| {name}, {scale:g} times ({value:g}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run(bench, parameter, values, jobs):
    """signoff sim exits 1 when a row misses at a swept value, which is a result here; the figures decide."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--at",
               f"{parameter}=" + ",".join(f"{value:g}" for value in values), "-j", str(jobs),
               "--out", str(OUTPUT / bench)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=7200)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / f"{bench}.log").write_text(done.stdout + done.stderr)
    return done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="The LO at the mix1 gates and at the mix2 tails, swept at four "
                                                 "corners, into the design notes.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--collect-only", action="store_true", help="read the runs of an earlier sweep")
    arguments = parser.parse_args(argv)
    plans = []
    for bench, parameter, scales, names in SWEEPS:
        deck = {"mix2_block": "benches/mix2_block.sp"}.get(bench, f"benches/{bench}.sp")
        try:
            nominal = deck_parameter((ROOT / deck).read_text(), parameter)
        except (OSError, DeckError) as error:
            print(f"sweeps: {deck}: {error}", file=sys.stderr)
            return 1
        plans.append((bench, parameter, scales, names, values_of(nominal, scales)))
    if not arguments.collect_only:
        with concurrent.futures.ThreadPoolExecutor(len(plans)) as pool:
            list(pool.map(lambda plan: run(plan[0], plan[1], plan[4], arguments.jobs), plans))
    try:
        tables = [table(bench, parameter, values, scales, names, collect(OUTPUT / bench, bench, parameter, values))
                  for bench, parameter, scales, names, values in plans]
        section = "\n".join([
            START,
            "Written by `make lo-sweeps` (tools/sweeps.py), which runs each bench at the four corners with "
            "`signoff sim " + CONFIG + " BENCH --at`, the drawn mix2 extracted, outside CI.", "",
            "\n\n".join(tables), END])
        NOTES.write_text(notes.replace_section(NOTES.read_text(), section, START, END))
    except (OSError, SweepError, notes.NotesError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(section)
    return 0


if __name__ == "__main__":
    sys.exit(main())
