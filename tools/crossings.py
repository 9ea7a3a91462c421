#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
BENCHES = ["bias", "lobuf", "bbgm", "mix1", "mix2_block"]
OUTPUT = ROOT / "build" / "crossings"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MISSED_ROW = re.compile(r"^row (\w+), missed\b.*?: (.*) at \w+$", re.M)


class CrossingError(Exception):
    pass


def corner_table(path=ROOT / CONFIG):
    """The corners that the crossings configuration adds to the sign-off corners, as they are written there."""
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def crossings(path=ROOT / CONFIG):
    return [corner["name"] for corner in corner_table(path)]


def parse_figures(text):
    """Figures printed as 'name = number', in order; the same name twice keeps every value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"the figure {match[1]} is not a number: {match[2]}") from None
        figures.setdefault(match[1], []).append(value)
    return figures


def missed_rows(text):
    """Rows that signoff sim printed as missed, each with what it printed of the figure and its limit."""
    return [f"{name} {said}" for name, said in MISSED_ROW.findall(text)]


def run(bench, corner):
    """One bench at one crossing. Returns (figures, failure, missed rows); the figures come from the bench's own
    scripts. signoff sim exits 1 when a row misses, which is a result here, not a failed run."""
    OUTPUT.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, capture_output=True,
                          text=True, timeout=3600)
    (OUTPUT / f"{bench}.{corner}.log").write_text(done.stdout + done.stderr)
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / bench / corner
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).exists()]
    if not logs:
        return {}, f"no figures (signoff sim exit {done.returncode})", []
    shutil.copy(logs[0], OUTPUT / f"{bench}.{corner}.figures")
    figures = parse_figures(logs[0].read_text())
    if not figures:
        return {}, f"no figures (signoff sim exit {done.returncode})", []
    missed = missed_rows(done.stdout)
    explained = done.returncode == 0 or (done.returncode == 1 and missed)
    return figures, "" if explained else f"signoff sim exit {done.returncode}", missed


def format_values(values):
    if any(not math.isfinite(value) for value in values):
        return "not finite"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(results, benches, corners):
    """Markdown tables, one a bench, of every figure at every crossing."""
    lines = []
    for bench in benches:
        names = []
        for corner in corners:
            for name in results[bench, corner][0]:
                if name not in names:
                    names.append(name)
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            cells = [format_values(results[bench, corner][0][name]) if name in results[bench, corner][0] else "absent"
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        failures = [f"{corner}: {results[bench, corner][1]}" for corner in corners if results[bench, corner][1]]
        misses = [f"{row} at {corner}" for corner in corners for row in results[bench, corner][2]]
        if not names:
            lines.append("| (none) | " + " | ".join("failed" for _ in corners) + " |")
        if misses:
            lines += ["", "Rows missed: " + "; ".join(misses) + "."]
        if failures:
            lines += ["", "Failed runs: " + "; ".join(failures) + "."]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block bench once at every crossing, into one table.")
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    corners = crossings()
    results = {}
    # Runs of one bench share its folder, so each bench's crossings run one after another
    def one_bench(bench):
        return {(bench, corner): run(bench, corner) for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for found in pool.map(one_bench, BENCHES):
            results.update(found)
    text = table(results, BENCHES, corners)
    header = ["# Crossings", "",
              "Generated by `make crossings` (tools/crossings.py), which runs each block bench once at each crossing "
              "with `signoff sim " + CONFIG + "`, with the drawn mix2 extracted and every other block on its schematic. "
              "These runs are outside CI.", "",
              "| Crossing | Devices | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in corner_table():
        header.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                      f"{corner.get('res', 'typ')} |")
    Path(arguments.output).write_text("\n".join(header) + "\n\n" + text + "\n")
    print(text)
    return 1 if any(failure for _, failure, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
