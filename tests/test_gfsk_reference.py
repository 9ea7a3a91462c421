import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gfsk_reference as reference  # noqa: E402

SCRIPT = ROOT / "tools" / "gfsk_reference.py"
RTL = ROOT / "rtl" / "gfsk_tx.sv"


# PULSE
def test_pulse_peak_for_bt_half():
    # An isolated bit through a BT 0.5 Gaussian filter peaks at 0.9408 of the full deviation
    assert reference.frequency_pulse(0.5) == pytest.approx(0.9408 / 2, abs=1e-4)


def test_pulse_area_and_symmetry():
    assert reference.phase_pulse(-3) == pytest.approx(0, abs=1e-12)
    assert reference.phase_pulse(4) == pytest.approx(0.5, abs=1e-12)
    assert reference.phase_pulse(0.5) == pytest.approx(0.25, abs=1e-12)
    for t in (-0.7, 0.1, 0.3, 1.2):
        assert reference.phase_pulse(1 - t) == pytest.approx(0.5 - reference.phase_pulse(t), abs=1e-12)


def test_phase_pulse_integrates_frequency_pulse():
    step = 1e-4
    for t in (-0.4, 0.2, 0.9, 1.3):
        slope = (reference.phase_pulse(t + step) - reference.phase_pulse(t - step)) / (2 * step)
        assert slope == pytest.approx(reference.frequency_pulse(t), rel=1e-6)


# DATA
def test_prbs9_period_and_balance():
    bits = reference.prbs9(1022)
    assert bits[:511] == bits[511:]
    assert sum(bits[:511]) == 256
    # A maximal-length sequence of degree 9 has one run of nine marks and one of eight spaces
    runs = {}
    text = "".join(map(str, bits[:511] + bits[:20]))
    for symbol in "01":
        runs[symbol] = max(len(run) for run in text.split("1" if symbol == "0" else "0"))
    assert runs == {"1": 9, "0": 8}


def test_prbs9_rejects_zero_state():
    with pytest.raises(ValueError):
        reference.prbs9(10, state=0)


# MODULATION
def test_run_of_marks_advances_by_half_index_per_bit():
    bits = [1] * 20
    samples = 16 * 21
    phase = reference.phases(bits, samples)
    # Deep inside the run the deviation is h / 2 times the bit rate, counter-clockwise
    advance = phase[16 * 15] - phase[16 * 14]
    assert advance == pytest.approx(math.pi * reference.INDEX, rel=1e-9)


def test_space_turns_the_other_way_and_phase_starts_at_zero():
    mark = reference.phases([1], 16 * 6)
    space = reference.phases([0], 16 * 6)
    assert mark[0] == pytest.approx(0, abs=1e-4)
    assert mark[-1] == pytest.approx(math.pi * reference.INDEX, rel=1e-6)
    assert space[-1] == pytest.approx(-math.pi * reference.INDEX, rel=1e-6)
    # The pulse of bit 0 starts two bit periods after time zero and is centred half a period later
    centre = 16 * reference.PULSE_START + 8
    assert mark[centre] == pytest.approx(math.pi * reference.INDEX / 2, rel=1e-9)


def test_words_follow_cosine_and_sine():
    (i_value, q_value), = reference.words([math.pi / 6], amplitude=480)
    assert i_value == pytest.approx(480 * math.sqrt(3) / 2)
    assert q_value == pytest.approx(240)


def test_phases_reject_bad_bits():
    with pytest.raises(ValueError):
        reference.phases([], 16)
    with pytest.raises(ValueError):
        reference.phases([0, 2], 16)


# FILES AND TABLES
def test_case_files(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), "--bits", "20"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    bits = (tmp_path / "bits.txt").read_text().split()
    rows = (tmp_path / "expected.txt").read_text().splitlines()
    assert bits == [str(bit) for bit in reference.prbs9(20)]
    assert len(rows) == 16 * 21
    i_value, q_value = map(float, rows[0].split())
    assert (i_value, q_value) == pytest.approx((480, 0), abs=1e-3)
    assert all(math.hypot(*map(float, row.split())) == pytest.approx(480, abs=1e-5) for row in rows)


def test_command_without_output_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0


def test_rtl_tables_match_the_script():
    text = RTL.read_text()
    start = text.index("  // GENERATED TABLES\n")
    end = text.index("  // END OF GENERATED TABLES\n") + len("  // END OF GENERATED TABLES\n")
    assert text[start:end] == reference.rtl_tables()


def test_pulse_table_joins_the_accumulator():
    # The previous slot's last sample must equal one whole bit step, or the phase jumps at each bit edge
    assert reference.pulse_units(2, 15) == round(reference.INDEX / 2 * reference.PHASE_UNITS)
    assert reference.pulse_units(0, 0) == 0
