#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

import notes

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "modulator.sim.tx" / "spec" / "tx"
NOTES = ROOT / "doc" / "design_notes.md"
START = "<!-- make mismatch300: start -->"
END = "<!-- make mismatch300: end -->"
FIGURE = re.compile(r"^\s*(irr_db|carrier_dbc)\s*=\s*(\S+)\s*$", re.M)


class MismatchError(Exception):
    pass


def read_sample(text):
    """Image rejection and carrier of one sample, from what the tx post script printed."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MismatchError(f"{name} is not a number: {value}") from None
    if set(found) != {"irr_db", "carrier_dbc"}:
        raise MismatchError("a sample's figures lack irr_db or carrier_dbc")
    return found


def collect(folder, count):
    samples = {}
    for seed in range(1, count + 1):
        path = folder / f"tt_sample_{seed}" / "post.log"
        try:
            samples[seed] = read_sample(path.read_text())
        except (OSError, MismatchError) as error:
            raise MismatchError(f"sample {seed}: {error}") from None
    return samples


def worst(samples):
    """(seed, value) of the lowest image rejection and of the highest carrier."""
    image = min(samples.items(), key=lambda item: item[1]["irr_db"])
    carrier = max(samples.items(), key=lambda item: item[1]["carrier_dbc"])
    return (image[0], image[1]["irr_db"]), (carrier[0], carrier[1]["carrier_dbc"])


def section(samples):
    (image_seed, image), (carrier_seed, carrier) = worst(samples)
    failing_image = sum(sample["irr_db"] < 25 for sample in samples.values())
    failing_carrier = sum(sample["carrier_dbc"] > -25 for sample in samples.values())
    return "\n".join([
        START,
        f"Written by `make mismatch300` (tools/mismatch.py) from {len(samples)} fixed-seed mismatch samples of tx at tt "
        "(`signoff sim signoff/modulator.toml tx --corner tt --samples 300`), outside CI.",
        "",
        "| Figure | Worst | Sample | Samples past the limit |",
        "|---|---|---|---|",
        f"| Image rejection (dBc) | {image:.2f} | {image_seed} | {failing_image} under 25 |",
        f"| Carrier (dBc) | {carrier:.2f} | {carrier_seed} | {failing_carrier} over -25 |",
        END,
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst image and carrier of the 300-sample tx run, into the notes.")
    parser.add_argument("--samples", type=int, default=300)
    arguments = parser.parse_args(argv)
    try:
        samples = collect(RUNS, arguments.samples)
        NOTES.write_text(notes.replace_section(NOTES.read_text(), section(samples), START, END))
    except (OSError, MismatchError, notes.NotesError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(section(samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
