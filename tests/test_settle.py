import math
import subprocess
import sys
from pathlib import Path

import numpy

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "settle.py"
DESIGN = 50e-6


def write(path, time, supply, current):
    rows = numpy.column_stack([time, supply, current, numpy.full_like(time, DESIGN)])
    with open(path, "w") as stream:
        stream.write(" time v(vdd) iref design\n")
        numpy.savetxt(stream, rows, fmt="%.9e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("settle_us = ")
    return float(lines[0].split("=")[1])


def ramp(final_current, tau=0.5e-6):
    time = numpy.linspace(0, 30e-6, 60001)
    supply = numpy.minimum(time / 2e-6, 1) * 1.2
    current = final_current * (1 - numpy.exp(-numpy.clip(time - 2e-6, 0, None) / tau))
    return time, supply, current


def test_exponential_settling(tmp_path):
    # 2% of the step is left after ln(50) time constants, counted from the end of the 2 us ramp
    tau = 0.5e-6
    expected = tau * math.log(50) * 1e6
    assert abs(figure(run(write(tmp_path / "data", *ramp(DESIGN, tau)))) - expected) < 0.01 * expected


def test_stuck_at_zero_gives_run_length(tmp_path):
    time, supply, current = ramp(0.0)
    assert figure(run(write(tmp_path / "data", time, supply, current))) == 30


def test_three_times_design_gives_run_length(tmp_path):
    assert figure(run(write(tmp_path / "data", *ramp(3 * DESIGN)))) == 30


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_empty_file(tmp_path):
    (tmp_path / "data").write_text("")
    result = run(tmp_path / "data")
    assert result.returncode != 0 and "settle_us" not in result.stdout


def test_garbled_file(tmp_path):
    (tmp_path / "data").write_text(" time v(vdd) iref design\n1e-9 0.1 nonsense 5e-5\n2e-9 0.2\n")
    result = run(tmp_path / "data")
    assert result.returncode != 0 and "settle_us" not in result.stdout
