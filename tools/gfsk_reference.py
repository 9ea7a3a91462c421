#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

BT = 0.5
INDEX = 0.32
AMPLITUDE = 480
SAMPLES_PER_BIT = 16
PHASE_UNITS = 1 << 16
PULSE_START = 2          # bit periods from a bit's take to the start of its pulse in gfsk_tx
REACH = 8.0              # bit periods beyond which a pulse's phase step is complete to double precision


# GAUSSIAN PULSE
def sigma(bt=BT):
    return math.sqrt(math.log(2)) / (2 * math.pi * bt)


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def _ramp(u, width):
    return u * normal_cdf(u / width) + width * math.exp(-0.5 * (u / width) ** 2) / math.sqrt(2 * math.pi)


def frequency_pulse(t, bt=BT):
    """Rectangular bit over [0, 1) through the Gaussian filter, in bit periods; its area is 1/2."""
    width = sigma(bt)
    return 0.5 * (normal_cdf(t / width) - normal_cdf((t - 1) / width))


def phase_pulse(t, bt=BT):
    """Integral of frequency_pulse from minus infinity to t, rising from 0 to 1/2."""
    if t < -REACH:
        return 0.0
    if t > REACH:
        return 0.5
    width = sigma(bt)
    return 0.5 * (_ramp(t, width) - _ramp(t - 1, width))


# DATA
def prbs9(count, state=0x1FF):
    """x^9 + x^5 + 1 from a nonzero 9-bit state, first bit first."""
    if not 0 < state < 512:
        raise ValueError("PRBS9 state must be a nonzero 9-bit value")
    bits = []
    for _ in range(count):
        feedback = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | feedback) & 0x1FF
        bits.append(feedback)
    return bits


# MODULATION
def phases(bits, samples, index=INDEX, bt=BT, start=PULSE_START, per_bit=SAMPLES_PER_BIT):
    """Phase in radians at t = k / per_bit bit periods, k = 0 .. samples - 1, with bit j's pulse starting at
    j + start. A mark is +1, so it advances the phase."""
    if not bits:
        raise ValueError("no bits")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    symbols = [2 * bit - 1 for bit in bits]
    settled = [0]
    for symbol in symbols:
        settled.append(settled[-1] + symbol)

    # Pulses that ended more than REACH ago count a whole half each
    result = []
    for k in range(samples):
        t = k / per_bit
        first = min(max(0, math.floor(t - start - REACH)), len(symbols))
        last = min(len(symbols), max(0, math.ceil(t - start + REACH) + 1))
        total = 0.5 * settled[first]
        for j in range(first, last):
            total += symbols[j] * phase_pulse(t - (j + start), bt)
        result.append(2 * math.pi * index * total)
    return result


def words(phase_list, amplitude=AMPLITUDE):
    return [(amplitude * math.cos(phase), amplitude * math.sin(phase)) for phase in phase_list]


# RTL TABLES
def pulse_units(slot, sample, index=INDEX, bt=BT, per_bit=SAMPLES_PER_BIT, units=PHASE_UNITS):
    """Phase of one mark in the slot (0 next, 1 current, 2 previous) at a sample of the current bit, in
    units of 1/units cycle."""
    return round(index * phase_pulse(sample / per_bit + slot - 1, bt) * units)


def rtl_tables(index=INDEX, bt=BT):
    lines = [
        "  // GENERATED TABLES",
        "  // Written by tools/gfsk_reference.py --tables from BT and the modulation index. Regenerate them",
        "  // there, because a test compares this block with the script.",
        f"  localparam int BIT_STEP = {round(index / 2 * PHASE_UNITS)};   // a whole mark, h / 2 cycle",
        "",
        "  function automatic logic [13:0] pulse(input logic [1:0] slot, input logic [3:0] sample);",
        "    case ({slot, sample})",
    ]
    for slot in range(3):
        for sample in range(SAMPLES_PER_BIT):
            lines.append(f"      6'd{slot * 16 + sample}: return 14'd{pulse_units(slot, sample, index, bt)};")
    lines += [
        "      default: return 14'd0;",
        "    endcase",
        "  endfunction",
        "  // END OF GENERATED TABLES",
    ]
    return "\n".join(lines) + "\n"


# FILES FOR THE TESTBENCH
def write_case(directory, count, amplitude=AMPLITUDE):
    bits = prbs9(count)
    samples = SAMPLES_PER_BIT * (count + 1)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    with open(directory / "expected.txt", "w") as stream:
        for i_value, q_value in words(phases(bits, samples), amplitude):
            stream.write(f"{i_value:.6f} {q_value:.6f}\n")
    return samples


def main(argv):
    parser = argparse.ArgumentParser(description="GFSK reference words and gfsk_tx tables")
    parser.add_argument("--out", type=Path, help="folder for bits.txt and expected.txt")
    parser.add_argument("--bits", type=int, default=511)
    parser.add_argument("--tables", action="store_true", help="print the RTL tables")
    options = parser.parse_args(argv[1:])
    if options.tables:
        sys.stdout.write(rtl_tables())
        return 0
    if options.out is None or options.bits < 1:
        parser.error("give --out and a positive --bits, or --tables")
    samples = write_case(options.out, options.bits)
    print(f"reference: {options.bits} bits, {samples} samples in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
