#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from decks import DeckError as LoopError, corner_parameters, logical_lines, subcircuit_span, top_cell

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cmfb.sp"

# Each loop is broken where its amplifier's output net reaches the gates of the devices it controls
LOOPS = [("bbgm", "cmfb_i"), ("bbgm", "cmfb_q"), ("mix1", "cmfb_i"), ("mix1", "cmfb_q"), ("lobuf", "cmfb")]

# Baseband pins at their common mode, and all held at the tone's crest and trough
CONDITIONS = [("rest", 0.0), ("crest", 0.1), ("trough", -0.1)]
INSTANCE = {"bbgm": "xdut.xbbgm", "mix1": "xdut.xmix1", "lobuf": "xdut.xlobuf"}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


def break_loop(text, cell, net):
    """The netlist with a zero-volt source and a zero-amp source between net and the gates that it drives."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, cell)
    gates = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) >= 6 and words[0][0] in "Xx" and MOS.match(words[5]) and words[2] == net:
            words[2] = f"{net}_tian"
            lines[index] = " ".join(words)
            gates += 1
    if not gates:
        raise LoopError(f"no MOS gate in {cell} is on the net {net}")
    lines[end:end] = [f"vtian_{net} {net} {net}_tian dc 0 ac 0", f"itian_{net} 0 {net}_tian dc 0 ac 0"]
    return "\n".join(lines)


def bench_circuit(path=BENCH, offset=0.0):
    """The bench's sources, loads and instance with the baseband offset dbb set, without its title, includes,
    control section or .end."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", path.read_text())
    text, count = re.subn(r"(?im)^(\.param\b.*\bdbb=)\S+", rf"\g<1>{offset:g}", text)
    if count != 1:
        raise LoopError(f"{path.name} does not set dbb on exactly one .param line")
    lines = text.split("\n")[1:]
    return "\n".join(line for line in lines if not re.match(r"\s*\.(include|inc|end)\b", line, re.I))


def headroom_devices(text):
    """bbgm's tail sinks (gates on a common-mode control net) and input devices (gates on a baseband pin)."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, "bbgm")
    wanted = {net for cell, net in LOOPS if cell == "bbgm"} | {"bb_ip", "bb_in", "bb_qp", "bb_qn"}
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and MOS.match(words[5]) and words[2] in wanted:
            found.append((words[0].lower(), words[5].lower()))
    if len(found) < 4:
        raise LoopError("bbgm has too few devices on its common-mode control nets and baseband pins")
    return found


def deck(netlist, header, condition="rest", offset=0.0):
    text = netlist
    for cell, net in LOOPS:
        text = break_loop(text, cell, net)
    sinks = headroom_devices(netlist)
    control = ["set num_threads=1", "set wr_singlescale", "op"]
    for name, model in sinks:
        device = f"@n.xdut.xbbgm.{name}.n{model}"
        control.append(f"print {device}[vds] {device}[vdss]")
    for number, (cell, net) in enumerate(LOOPS):
        where = INSTANCE[cell]
        source, probe = f"{where}.vtian_{net}", f"{where}.itian_{net}"
        control += [
            f"alter @v.{source}[acmag]=1",
            "ac dec 40 1e3 1e11",
            f"wrdata loop{number}_{condition}_voltage.dat v({where}.{net}) v({where}.{net}_tian)",
            f"alter @v.{source}[acmag]=0",
            f"alter @i.{probe}[acmag]=1",
            "ac dec 40 1e3 1e11",
            f"wrdata loop{number}_{condition}_current.dat i(v.{source})",
            f"alter @i.{probe}[acmag]=0",
        ]
    return "\n".join([f"* common-mode loops at {os.environ.get('SIGNOFF_CORNER', 'hand run')}, baseband {condition}",
                      f'.include "{header}"', text, top_cell(), bench_circuit(offset=offset),
                      corner_parameters(header), ".control", *control, ".endc", ".end", ""])


def read_complex(path, columns):
    """Frequency and the complex columns of an ngspice wrdata file of an AC analysis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * columns:
        raise LoopError(f"{path} does not hold {columns} complex columns")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    values = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(columns)]
    return data[:, 0], values


def tian(driver_voltage, gate_voltage, source_current):
    """Loop gain from the two injections.

    driver_voltage and gate_voltage are the voltages on the two sides of the series source when it carries 1 V,
    source_current the current through that source (into its driver-side terminal) when 1 A is injected on the
    gate side. Middlebrook's null double injection then gives the loop gain exactly.
    """
    voltage_ratio = -driver_voltage / gate_voltage
    current_ratio = -source_current / (1 + source_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """(crossover frequency, phase margin in degrees) of a negative-feedback loop gain, or None without a crossing."""
    if not np.real(gain[0]) > 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        return None
    index = below[0]
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    crossover = 10 ** (np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index])))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, 180.0 + angle


def operating_margins(log_text, sinks):
    """Smallest Vds and smallest Vds - Vdsat of the named bbgm devices, in volts."""
    values = {}
    for name, _ in sinks:
        found = {}
        for quantity in ("vds", "vdss"):
            match = re.search(rf"@n\.xdut\.xbbgm\.{re.escape(name)}\.\S+\[{quantity}\]\s*=\s*(\S+)", log_text, re.I)
            if not match:
                raise LoopError(f"the log has no {quantity} of bbgm's {name}")
            found[quantity] = float(match[1])
        values[name] = found
    return min(value["vds"] for value in values.values()), min(value["vds"] - value["vdss"] for value in values.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of each common-mode loop by double injection.")
    parser.parse_args(argv)
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = os.environ["SIGNOFF_HEADER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"loopgain: {error.args[0]} is not set; this runs under signoff", file=sys.stderr)
        return 2
    try:
        sinks = headroom_devices(netlist)
        smallest, margin, results = math.inf, math.inf, []
        for condition, offset in CONDITIONS:
            name = f"cmfb_{condition}"
            (folder / f"{name}.sp").write_text(deck(netlist, header, condition, offset))
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=1800)
            (folder / f"{name}.log").write_text(done.stdout + done.stderr)
            trouble = [line for line in (done.stdout + done.stderr).split("\n")
                       if re.match(r"\s*(Error|ERROR|Fatal)", line) or "Timestep too small" in line]
            if done.returncode or trouble:
                raise LoopError(f"ngspice failed at {condition}: "
                                f"{(trouble or ['exit code %d' % done.returncode])[0].strip()}")
            vds, vds_margin = operating_margins(done.stdout, sinks)
            smallest, margin = min(smallest, vds), min(margin, vds_margin)
            for number, (cell, net) in enumerate(LOOPS):
                frequency, (driver, gate) = read_complex(folder / f"loop{number}_{condition}_voltage.dat", 2)
                _, (current,) = read_complex(folder / f"loop{number}_{condition}_current.dat", 1)
                gain = tian(driver, gate, current)
                results.append((cell, net, condition, phase_margin(frequency, gain), abs(gain[0])))
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"bbgm_vds_min_mv = {smallest * 1e3:.1f}")
    print(f"bbgm_margin_min_mv = {margin * 1e3:.1f}")
    for cell, net, condition, found, low in results:
        if found is None:
            print(f"loop {cell}/{net} at {condition}: gain {20 * math.log10(low):.1f} dB at 1 kHz never crosses 0 dB")
            print("pm_deg = nan")
        else:
            print(f"loop {cell}/{net} at {condition}: gain {20 * math.log10(low):.1f} dB at 1 kHz, "
                  f"crossover {found[0] / 1e6:.1f} MHz")
            print(f"pm_deg = {found[1]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
