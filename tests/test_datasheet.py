import json
import math
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import spectrum  # noqa: E402
import tx  # noqa: E402
from tables import write  # noqa: E402

PERIOD = 1 / spectrum.BASEBAND_HZ
WANTED_VOLTS = 0.05
IMAGE_DBC = -30.0
CARRIER_DBC = -40.0
CIM3_DBC = -45.0
EXTRACTED = "* The cells of bench tx\n* mix2, extracted by Magic\n.subckt mix2 vdd vss\n.ends\n"


def output(time):
    """Single sideband at bin 129 with its image, carrier and counter-intermodulation at known levels."""
    wave = WANTED_VOLTS * np.cos(2 * np.pi * spectrum.WANTED * spectrum.BASEBAND_HZ * time)
    for bin, level in ((spectrum.IMAGE, IMAGE_DBC), (spectrum.CARRIER, CARRIER_DBC), (spectrum.COUNTER_IM3, CIM3_DBC)):
        wave += WANTED_VOLTS * 10 ** (level / 20) * np.cos(2 * np.pi * bin * spectrum.BASEBAND_HZ * time + 0.4)
    return wave


def tx_table():
    time = np.arange(2 * spectrum.POINTS + 1) * (PERIOD / spectrum.POINTS)
    wave = output(time)
    return {"time": time, "out_p": wave / 2, "out_n": -wave / 2}


def value_rows(sideband=(-18.7, -24.1, -16.4, -15.7), image=(37.5, 35.5, 36.9, 40.1), samples=datasheet.SAMPLES):
    rows = ["row,where,value,unit,netlist"]
    for corner, band, rejection in zip(datasheet.CORNERS, sideband, image):
        rows += [f"sideband,{corner},{band},dBm,schematic", f"irr,{corner},{rejection},dBc,schematic",
                 f"carrier,{corner},-47.9,dBc,schematic"]
    for sample in range(1, samples + 1):
        rows += [f"irr_mismatch,tt sample {sample},{36 + sample % 5},dBc,schematic",
                 f"carrier_mismatch,tt sample {sample},{-40 - sample % 7},dBc,schematic"]
    return "\n".join(rows) + "\n"


@pytest.fixture
def tree(tmp_path):
    """A finished run of the modulator configuration, as signoff leaves it."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "modulator.limits.toml", tmp_path / "signoff")
    run = tmp_path / datasheet.RUN
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (run / "spec" / "values.csv").write_text(value_rows())
    folders = list(datasheet.CORNERS) + [f"tt_sample_{sample}" for sample in range(1, datasheet.SAMPLES + 1)]
    for name in folders:
        folder = run / "spec" / "tx" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED)
    table = tx_table()
    write(run / "spec" / "tx" / "tt" / "tx.dat", table)
    figures = tx.figures(table)
    (run / "spec" / "tx" / "tt" / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
    return tmp_path


def gfsk_file(path, low=-4e6, high=4e6):
    offset = np.arange(low, high + 1, 50e3)
    level = np.maximum(-10 - 20 * (offset / 0.5e6) ** 2, -70)
    path.write_text("offset_hz dbm_per_100khz\n" + "".join(f"{f:.1f} {l:.3f}\n" for f, l in zip(offset, level)))
    return path


def png_width(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", header[16:20])[0]


def test_band_lines_known_answer():
    lines = datasheet.output_lines(tx_table())
    wanted_dbm = 10 * math.log10(WANTED_VOLTS ** 2 / (2 * spectrum.LOAD_OHM) / 1e-3)
    assert lines[spectrum.WANTED] == pytest.approx(wanted_dbm, abs=0.01)
    assert lines[spectrum.IMAGE] - lines[spectrum.WANTED] == pytest.approx(IMAGE_DBC, abs=0.01)
    assert lines[spectrum.COUNTER_IM3] - lines[spectrum.WANTED] == pytest.approx(CIM3_DBC, abs=0.01)
    assert set(lines) == set(spectrum.BAND_BINS)


def test_post_log_that_disagrees_with_its_data_fails(tree):
    folder = tree / datasheet.RUN / "spec" / "tx" / "tt"
    text = (folder / "post.log").read_text().replace("irr_db = ", "irr_db = 1")
    (folder / "post.log").write_text(text)
    with pytest.raises(datasheet.InputError):
        datasheet.checked_spectrum(folder)


def test_corner_values_in_corner_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(value_rows(sideband=(-1, -2, -3, -4)))
    assert datasheet.at_corners(datasheet.read_values(path), "sideband") == [-1, -2, -3, -4]


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in value_rows().splitlines() if line != "irr,ss_cold,36.9,dBc,schematic"))
    with pytest.raises(datasheet.InputError, match="ss_cold"):
        datasheet.at_corners(datasheet.read_values(path), "irr")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(value_rows().replace("sideband,tt,-18.7", "sideband,tt,minus 18.7"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(path)


def test_short_mismatch_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(value_rows(samples=29))
    with pytest.raises(datasheet.InputError):
        datasheet.over_samples(datasheet.read_values(path), "irr_mismatch")


@pytest.mark.parametrize("values, side, expected", [
    ([30.0, 25.0, 28.0], "min", (1, 25.0)), ([28.0, 25.0, 30.0], "min", (1, 25.0)),
    ([-40.0, -31.0, -35.0], "max", (1, -31.0)), ([-35.0, -31.0, -40.0], "max", (1, -31.0)),
    ([25.0, 30.0], "min", (0, 25.0)), ([30.0, 25.0], "min", (1, 25.0)),
])
def test_worst_in_either_order(values, side, expected):
    assert datasheet.worst(values, side) == expected


def test_netlist_names_the_extracted_cell(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    (first / "cells.spice").write_text(EXTRACTED)
    (second / "cells.spice").write_text(EXTRACTED)
    assert datasheet.netlist_of([first, second]) == "mix2 extracted, other blocks schematic"
    (second / "cells.spice").write_text("* The cells of bench tx\n* mix2\n.subckt mix2 vdd vss\n.ends\n")
    with pytest.raises(datasheet.InputError):
        datasheet.netlist_of([first, second])


def test_gfsk_spectrum_is_read(tmp_path):
    offset, level = datasheet.read_gfsk(gfsk_file(tmp_path / "gfsk.dat"))
    assert offset[0] == pytest.approx(-4e6)
    assert level[np.argmin(np.abs(offset))] == pytest.approx(-10.0)


def test_gfsk_spectrum_that_misses_far_channels_fails(tmp_path):
    with pytest.raises(datasheet.InputError):
        datasheet.read_gfsk(gfsk_file(tmp_path / "gfsk.dat", low=-2e6, high=2e6))


def test_garbled_gfsk_spectrum_fails(tmp_path):
    path = gfsk_file(tmp_path / "gfsk.dat")
    path.write_text(path.read_text().replace("-4000000.0", "-4 MHz"))
    with pytest.raises(datasheet.InputError):
        datasheet.read_gfsk(path)


def test_mask_levels():
    offset = np.array([0, 550e3, 1e6, 2e6, 3e6, -3.5e6])
    limits = datasheet.mask(offset, -10.0)
    assert np.isnan(limits[0]) and np.isnan(limits[2])
    assert list(limits[[1, 3, 4, 5]]) == [-30.0, -20.0, -40.0, -40.0]


def test_command_line_draws_three_plots(tree, tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet.main(["--tree", str(tree), "--out", str(out), "--label", "test run", "--leave-out", "gfsk",
                          "--leave-out", "tables"]) == 0
    drawn = sorted(path.name for path in out.iterdir())
    assert drawn == sorted(datasheet.PLOTS[name] for name in ("spectrum", "corners", "mismatch"))
    assert all(png_width(out / name) == 800 for name in drawn)
    assert "gfsk left out" in capsys.readouterr().out


def test_missing_gfsk_spectrum_fails_before_drawing(tree, tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet.main(["--tree", str(tree), "--out", str(out), "--label", "test run", "--leave-out", "tables"]) == 1
    assert "--leave-out gfsk" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_gfsk_plot_is_drawn_from_its_file(tree, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    path = gfsk_file(tmp_path / "gfsk.dat")
    arguments = ["--tree", str(tree), "--out", str(out), "--label", "test run", "--gfsk", str(path)]
    for part in ("spectrum", "corners", "mismatch", "tables"):
        arguments += ["--leave-out", part]
    assert datasheet.main(arguments) == 0
    assert png_width(out / datasheet.PLOTS["gfsk"]) == 800


def test_unknown_plot_name_is_refused(tree):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["--tree", str(tree), "--label", "test run", "--leave-out", "everything"])
    assert stop.value.code == 2


def test_partial_run_is_refused(tree, tmp_path):
    (tree / datasheet.RUN / "report.json").write_text(json.dumps({"verdict": "PARTIAL"}))
    assert datasheet.main(["--tree", str(tree), "--out", str(tmp_path), "--label", "test run",
                           "--leave-out", "gfsk", "--leave-out", "tables"]) == 1
