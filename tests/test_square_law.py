import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import square_law  # noqa: E402
from tables import write  # noqa: E402

VGS = np.round(np.arange(0, 1.3 + 1e-9, 0.005), 6)

# K in A/V^2, Vt in V and theta in 1/V of each length; the hot and cold sweeps shift K and Vt
DEVICES = {"l013": (11e-3, 0.45, 0.65), "l030": (5.7e-3, 0.31, 0.35), "l035": (4.6e-3, 0.28, 0.25)}
SHIFTS = {"": (1.0, 0.0), "_cold": (1.3, 0.05), "_hot": (0.75, -0.05)}


def curve(k, vt, theta, vgs=VGS):
    overdrive = np.clip(vgs - vt, 0, None)
    return k * overdrive ** 2 / (1 + theta * overdrive) + 1e-12


def sweep(scale=1.0, shift=0.0, vgs=VGS, devices=DEVICES):
    columns = {square_law.SWEEP: vgs}
    for tag, (k, vt, theta) in devices.items():
        columns[f"id_{tag}"] = curve(k * scale, vt + shift, theta, vgs)
    return columns


def run_folder(folder, **changes):
    for suffix, name in square_law.FILES.items():
        scale, shift = SHIFTS[suffix]
        write(folder / name, changes.get(suffix, sweep(scale=scale, shift=shift)))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "square_law.py"), str(folder)],
                          capture_output=True, text=True)


def veff_of(overdrive, theta):
    return 2 * overdrive * (1 + theta * overdrive) / (2 + theta * overdrive)


@pytest.mark.parametrize("k, vt, theta", list(DEVICES.values()))
def test_known_curve_is_recovered(k, vt, theta):
    found = square_law.fit(VGS, curve(k, vt, theta))
    assert found.k == pytest.approx(k, rel=1e-3)
    assert found.vt == pytest.approx(vt, abs=1e-3)
    assert found.theta == pytest.approx(theta, abs=0.005)
    assert found.worst_error < 1e-4
    assert found.start == pytest.approx(vt, abs=0.011)


def test_each_length_keeps_its_own_figures():
    figures = square_law.figures({"": sweep(), "_cold": sweep(1.3, 0.05), "_hot": sweep(0.75, -0.05)})
    for tag, (k, vt, theta) in DEVICES.items():
        assert figures[f"k_ma_v2_{tag}"] == pytest.approx(k * 1e3, rel=1e-3)
        assert figures[f"vt_v_{tag}"] == pytest.approx(vt, abs=1e-3)
        assert figures[f"theta_per_v_{tag}"] == pytest.approx(theta, abs=0.005)
        assert figures[f"k_ma_v2_{tag}_cold"] == pytest.approx(1.3 * k * 1e3, rel=1e-3)
        assert figures[f"vt_v_{tag}_hot"] == pytest.approx(vt - 0.05, abs=1e-3)
    assert figures["current_factor_l013_150mv"] == pytest.approx(1 / (1 + 0.65 * 0.15), rel=1e-3)
    assert figures["quad_factor_l030_400mv"] == pytest.approx((1 + 0.35 * 0.4) ** -3, rel=3e-3)
    assert figures["current_factor_l035_170mv"] == pytest.approx(1 / (1 + 0.25 * 0.17), rel=1e-3)
    assert figures["quad_factor_l035_400mv"] == pytest.approx((1 + 0.25 * 0.4) ** -3, rel=3e-3)
    assert veff_of(figures["fit_overdrive_mv_l035_170mv"] / 1e3, 0.25) == pytest.approx(0.17, abs=1e-3)


def test_bench_writes_the_columns_that_are_read():
    deck = (ROOT / "benches" / "square_law.sp").read_text().splitlines()
    written = [line.split()[2:] for line in deck if line.startswith("wrdata")]
    assert len(written) == len(square_law.FILES)
    for columns in written:
        assert columns == [f"id_{tag}" for tag in square_law.LENGTHS]
    lengths = {line.split()[0][1:]: line.split()[7] for line in deck if line.startswith("x0")}
    assert lengths == {"013": "l=0.13u", "030": "l=0.3u", "035": "l=0.35u"}


def test_overdrive_at_the_design_veff():
    # For the model 2 Id / gm = 2 v (1 + theta v) / (2 + theta v), which is above v for a positive theta
    overdrive = square_law.overdrive_at_veff(VGS, curve(11e-3, 0.45, 0.65), 0.45, 0.15)
    assert veff_of(overdrive, 0.65) == pytest.approx(0.15, abs=1e-3)
    assert overdrive < 0.15


def test_command_line(tmp_path):
    done = run_folder(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["theta_per_v_l013"]) == pytest.approx(0.65, abs=0.005)
    assert float(printed["vt_v_l030_cold"]) == pytest.approx(0.36, abs=1e-3)


def test_missing_temperature_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "square_law_hot.dat").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "square_law.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "square_law.dat").write_text("v-sweep id_l013 id_l030 id_l035\n0 1e-9 1e-9 1e-9\n0.005 nan-ish 1e-9 1e-9\n")
    for suffix in ("_cold", "_hot"):
        write(tmp_path / square_law.FILES[suffix], sweep())
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "square_law.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_transient_file_is_refused(tmp_path):
    path = write(tmp_path / "square_law.dat", {"time": VGS, "id_l013": curve(*DEVICES["l013"])})
    with pytest.raises(square_law.DataError):
        square_law.read_sweep(path)


def test_missing_length_fails():
    columns = sweep()
    del columns["id_l030"]
    with pytest.raises(square_law.DataError):
        square_law.figures({"": columns, "_cold": sweep(), "_hot": sweep()})


def test_short_sweep_fails():
    short = VGS[VGS <= 0.7]
    with pytest.raises(square_law.DataError):
        square_law.fit(short, curve(11e-3, 0.45, 0.65, short))


def test_curve_that_never_stops_steepening_fails():
    # With a negative theta sqrt(Id) is steepest at the end of the sweep, so no window fits in it
    with pytest.raises(square_law.DataError):
        square_law.fit(VGS, curve(11e-3, 0.45, -0.3))


def test_falling_current_fails():
    current = curve(11e-3, 0.45, 0.65)
    current[VGS > 0.9] = current[VGS > 0.9][::-1]
    with pytest.raises(square_law.DataError):
        square_law.fit(VGS, current)
