#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import mask
import decks
from decks import DeckError as BenchError, corner_parameters, logical_lines, top_cell
import model_fit
import spectrum
import tx

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
GENERATOR = ROOT / "rtl" / "gfsk_tx.sv"

PERIOD_NS = 1e9 / spectrum.BASEBAND_HZ
STEP = "13.0208e-12"
LO_PERIODS = 8
MARGIN_NS = 0.5   # written ahead of the sampled window, so that it is covered whole

# Settling before the sampled window of each block run. At tt the LO nodes hold within 0.001 dB after 12 ns and
# the mix run's sideband after 10 ns; the baseband run is cheap and keeps a whole period.
SETTLE_NS = {"bbgm": PERIOD_NS, "lobuf": 12.0, "mix": 15.0}

BASEBAND_PINS = ("bb_ip", "bb_in", "bb_qp", "bb_qn")
BASEBAND_NODES = ("bbi_p", "bbi_n", "bbq_p", "bbq_n")
LO_PINS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
LO_NODES = ("loi_p", "loi_n", "loq_p", "loq_n")
IF_NODES = ("ifi_p", "ifi_n", "ifq_p", "ifq_n")

# GFSK record, bits after the generator's pulse has filled
GFSK_BITS = 4096
GFSK_WARMUP_BITS = 8

DESIGN_FIGURES = ("sideband_dbm", "irr_db", "carrier_dbc", "cim3_dbc", "lo_dbm")

# CPU seconds of each simulation, for the budget
CPU_SECONDS = {}


# DECKS
def circuit(path, parameters=None):
    """A deck's circuit without its title, includes, control section or .end, with the given .param values set."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", path.read_text())
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"(?im)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:.6g}", text)
        if count != 1:
            raise BenchError(f"{path.name} does not set {name} on exactly one .param line")
    lines = logical_lines(text)[1:]
    return "\n".join(line for line in lines if not re.match(r"\s*\.(include|inc|end)\b", line, re.I))


def transient(path):
    """The tran line of a deck's control section."""
    control = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", path.read_text())
    found = re.findall(r"(?im)^\s*tran\s+.*$", control[1] if control else "")
    if len(found) != 1:
        raise BenchError(f"{path.name} does not hold exactly one tran line in its control section")
    return found[0].strip()


def deck_parameter(path, name):
    try:
        return decks.deck_parameter(path.read_text(), name)
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None


def writes(name, columns):
    lets = [f"let {column} = v({column})" for column in columns]
    return lets + [f"wrdata {name}.dat {' '.join(columns)}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""]


def assemble(title, header, netlist, *parts, commands):
    return "\n".join([f"* {title} at {os.environ.get('SIGNOFF_CORNER', 'hand run')}", f'.include "{header}"',
                      netlist, *parts, corner_parameters(header), *control(commands)])


def bbgm_deck(header, netlist):
    end = 2 * PERIOD_NS
    sources = [f"{pin}_s" for pin in BASEBAND_PINS]
    return assemble("baseband transconductor into mix1", header, netlist, circuit(BENCHES / "bbgm.sp"),
                    commands=[f"tran 50p {end:.4f}n 0 50p", *writes("bbgm", sources + list(BASEBAND_NODES))])


def lobuf_deck(header, netlist):
    window = LO_PERIODS / model_fit.LO_HZ * 1e9
    end = SETTLE_NS["lobuf"] + window
    sources = [f"{pin}_s" for pin in LO_PINS]
    return assemble("LO buffer into its loads", header, netlist, circuit(BENCHES / "model_lobuf.sp"),
                    commands=[f"tran {STEP} {end:.4f}n {SETTLE_NS['lobuf'] - MARGIN_NS:.4f}n {STEP}",
                              *writes("lobuf", sources + list(LO_NODES))])


def mix_deck(header, netlist, lo_node, bb_node):
    end = SETTLE_NS["mix"] + PERIOD_NS
    lo_sources = ("vacip", "vacin", "vacqp", "vacqn")
    bb_sources = ("vacbip", "vacbin", "vacbqp", "vacbqn")
    commands = [f"alter @{source}[acmag]=0" for source in bb_sources]
    commands += [f"ac lin 1 {model_fit.LO_HZ:.6g} {model_fit.LO_HZ:.6g}",
                 "let lo_open = lo_node/mag(v(loi_p))", "print lo_open", "alterparam alo = $&lo_open"]
    commands += [f"alter @{source}[acmag]=0" for source in lo_sources]
    commands += [f"alter @{source}[acmag]=1" for source in bb_sources]
    commands += [f"ac lin 1 {spectrum.BASEBAND_HZ:.6g} {spectrum.BASEBAND_HZ:.6g}",
                 "let bb_open = bb_node/mag(v(bbi_p))", "print bb_open", "alterparam abb = $&bb_open", "reset",
                 f"tran {STEP} {end:.4f}n {SETTLE_NS['mix'] - MARGIN_NS:.4f}n {STEP}",
                 *writes("mix", list(BASEBAND_NODES + LO_NODES + IF_NODES) + ["out_p", "out_n"])]
    body = circuit(BENCHES / "model_mix.sp", {"lo_node": lo_node, "bb_node": bb_node})
    return assemble("both mixing stages, driven at the levels of the block runs", header, netlist, body,
                    commands=commands)


def tx_deck(header, netlist):
    bench = BENCHES / "tx.sp"
    return assemble("whole modulator, tone as in tx", header, netlist, top_cell(), circuit(bench),
                    commands=[transient(bench), *writes("tx", ["out_p", "out_n"])])


# RUNS
def start(folder, name, text):
    for stale in (folder / f"{name}.dat", folder / f"{name}.log"):
        stale.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def wait(name, process):
    """Reap one child and book its CPU time under name; the exit code is returned."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    return code


def finish(folder, name, process, log):
    code = wait(name, process)
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = [line for line in text.split("\n")
               if re.match(r"\s*(Error|ERROR|Fatal)", line) or "Timestep too small" in line]
    if code or trouble:
        raise BenchError(f"ngspice failed in the {name} run: {(trouble or ['exit code %d' % code])[0].strip()}")
    try:
        return spectrum.read_table(folder / f"{name}.dat")
    except spectrum.DataError as error:
        raise BenchError(f"the {name} run: {error}") from None


def stop(runs):
    """Kill the runs that are still going, after a failure elsewhere."""
    for process, log in runs:
        if process.returncode is None:
            process.kill()
            process.wait()
        log.close()


def simulate(folder, name, text):
    return finish(folder, name, *start(folder, name, text))


def tone_line(envelope):
    return float(abs(np.fft.fft(envelope)[1])) / len(envelope)


def fit_blocks(folder, header, netlist):
    # The baseband and LO runs are independent, so they run side by side
    bbgm_run = start(folder, "bbgm", bbgm_deck(header, netlist))
    lobuf_run = start(folder, "lobuf", lobuf_deck(header, netlist))
    try:
        bbgm = finish(folder, "bbgm", *bbgm_run)
        lobuf = finish(folder, "lobuf", *lobuf_run)
    finally:
        stop([bbgm_run, lobuf_run])
    source = model_fit.baseband(bbgm, [f"{pin}_s" for pin in BASEBAND_PINS])
    node = model_fit.baseband(bbgm, BASEBAND_NODES)
    parameters = model_fit.fit_bbgm(source, node)
    pins = model_fit.lo_phasors(lobuf, [f"{pin}_s" for pin in LO_PINS], LO_PERIODS)
    lo = model_fit.lo_phasors(lobuf, LO_NODES, LO_PERIODS)
    parameters.update(model_fit.fit_lobuf(pins, lo))

    # A rail is twice a side, so the mix run is driven at half of the pair levels
    lo_side = abs(lo["forward"]) / 2
    bb_side = tone_line(node) / 2
    mix = simulate(folder, "mix", mix_deck(header, netlist, lo_side, bb_side))
    base = model_fit.baseband(mix, BASEBAND_NODES)
    lo_mix = model_fit.lo_phasors(mix, LO_NODES)
    intermediate, _ = model_fit.quadrature_pair(mix, IF_NODES, spectrum.LO_LINE)
    output = model_fit.rail(mix, "out_p", "out_n", spectrum.CARRIER)
    output_lo = model_fit.rail(mix, "out_p", "out_n", spectrum.LO_LINE)
    parameters.update(model_fit.fit_mix1(base, lo_mix, intermediate))
    parameters.update(model_fit.fit_mix2(intermediate, lo_mix, output, output_lo))
    levels = {"lo_node_mv": lo_side * 1e3, "bb_node_mv": bb_side * 1e3, "if_node_mv": tone_line(intermediate) / 2 * 1e3}
    return model_fit.check(parameters), levels


# MODEL RUNS
def plusargs(parameters):
    arguments = []
    for name in model_fit.PARAMETERS:
        value = complex(parameters[name])
        arguments += [f"+{name}_re={value.real:.12e}", f"+{name}_im={value.imag:.12e}"]
    return arguments


def icarus(folder, name, sources, arguments):
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    built = subprocess.Popen(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = built.stdout.read()
    (folder / f"{name}.build.log").write_text(text)
    if wait(name, built):
        raise BenchError(f"iverilog failed on the {name} bench: {text.strip()[:300]}")
    run = subprocess.Popen(["vvp", "-n", str(binary), *arguments], cwd=folder, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    text = run.stdout.read()
    (folder / f"{name}.log").write_text(text)
    if wait(name, run) or re.search(r"(?m)^(FATAL|ERROR)", text):
        raise BenchError(f"the {name} model run failed: {text.strip()[-300:]}")


def read_envelope(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} does not hold {columns} finite complex columns")
    return [data[:, 2 * index] + 1j * data[:, 2 * index + 1] for index in range(columns)]


def drive():
    """Differential baseband amplitude and LO pin phasor of the tx bench."""
    bench = BENCHES / "tx.sp"
    return 2 * deck_parameter(bench, "abb"), 2 * deck_parameter(bench, "alo")


def model_tone(folder, parameters):
    baseband_volts, lo_volts = drive()
    sources = [MODEL / "envelope.sv", MODEL / "modulator_model.sv", MODEL / "tone_tb.sv"]
    output = folder / "model_tone.txt"
    output.unlink(missing_ok=True)
    icarus(folder, "model_tone", sources, plusargs(parameters) + [
        f"+bb_volts={baseband_volts:.9g}", f"+lo_volts={lo_volts:.9g}", f"+out={output.name}"])
    rf, lo_output = read_envelope(output, 2)
    try:
        return model_fit.tone_figures(rf, lo_output)
    except model_fit.FitError as error:
        raise BenchError(str(error)) from None


def model_gfsk(folder, parameters, generator):
    if not generator.is_file():
        raise BenchError(f"the GFSK generator {generator} is missing")
    baseband_volts, lo_volts = drive()
    sources = [MODEL / "envelope.sv", MODEL / "modulator_model.sv", generator, MODEL / "gfsk_tb.sv"]
    output = folder / "model_gfsk.txt"
    output.unlink(missing_ok=True)
    icarus(folder, "model_gfsk", sources, plusargs(parameters) + [
        f"+bb_volts={baseband_volts:.9g}", f"+lo_volts={lo_volts:.9g}", f"+bits={GFSK_BITS}",
        f"+warmup={GFSK_WARMUP_BITS}", f"+out={output.name}"])
    (rf,) = read_envelope(output, 1)
    expected = GFSK_BITS * mask.SAMPLES_PER_BIT
    if len(rf) != expected:
        raise BenchError(f"the GFSK record holds {len(rf)} samples, not {expected}")
    try:
        whole = mask.figures(rf)
        half = mask.figures(rf[:expected // 2])
        offsets, levels = mask.resolution_spectrum(rf)
    except mask.MaskError as error:
        raise BenchError(str(error)) from None
    rows = [f"{offset:.0f} {level:.3f}" for offset, level in zip(offsets, levels)]
    (folder / "gfsk_spectrum.dat").write_text("offset_hz dbm_per_100khz\n" + "\n".join(rows) + "\n")
    whole["mask_settling_db"] = max(abs(whole[name] - half[name]) for name in mask.FIGURES)
    return whole


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model from block runs, compare it with a "
                                                 "transistor tx run and run it on a GFSK record.")
    parser.add_argument("--generator", type=Path, default=GENERATOR, help="GFSK generator (default: rtl/gfsk_tx.sv)")
    arguments = parser.parse_args(argv)
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        header = os.environ["SIGNOFF_HEADER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; this runs under signoff", file=sys.stderr)
        return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            print(f"model: {tool} is not on PATH", file=sys.stderr)
            return 2
    if not arguments.generator.is_file():
        print(f"model: the GFSK generator {arguments.generator} is missing", file=sys.stderr)
        return 1

    tx_run = start(folder, "tx", tx_deck(header, netlist))
    try:
        parameters, levels = fit_blocks(folder, header, netlist)
        (folder / "model.params").write_text("\n".join(plusargs(parameters)) + "\n")
        # Both model runs need only the fit, so they run while the transistor tx run finishes
        with ThreadPoolExecutor(max_workers=2) as pool:
            tone = pool.submit(model_tone, folder, parameters)
            record = pool.submit(model_gfsk, folder, parameters, arguments.generator)
            modelled = tone.result()
            gfsk = record.result()
        transistors = tx.figures(finish(folder, "tx", *tx_run))
    except (BenchError, model_fit.FitError, spectrum.DataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        stop([tx_run])

    figures = {"sideband_error_db": abs(modelled["sideband_dbm"] - transistors["sideband_dbm"])}
    for name in DESIGN_FIGURES:
        figures[f"model_{name}"] = modelled[name]
        figures[f"tx_{name}"] = transistors[name]
    figures.update(levels)
    figures.update(gfsk)
    figures["cpu_tx_s"] = CPU_SECONDS["tx"]
    figures["cpu_blocks_s"] = sum(CPU_SECONDS[name] for name in ("bbgm", "lobuf", "mix"))
    figures["cpu_model_s"] = sum(CPU_SECONDS[name] for name in ("model_tone", "model_gfsk"))
    return spectrum.print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
