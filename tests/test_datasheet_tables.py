import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

EXTRACTED = "* The cells of bench {bench}\n* mix2, extracted by Magic\n.subckt mix2 vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n.subckt mix2 vdd vss\n.ends\n"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
"""

LIMITS = CORNERS + """
[[spec]]
name = "gain"
figure = "tx.gain_db"
min = 10
unit = "dB"
about = "gain"

[[spec]]
name = "current"
figure = "tx.idd_ma"
max = 5
unit = "mA"
corners = ["tt"]
reason = "judged at the typical corner only"
about = "supply current"

[[spec]]
name = "gain_mismatch"
figure = "tx.gain_db"
min = 10
unit = "dB"
samples = 3
about = "gain, worst of 3 samples"

[[spec]]
name = "gain_stretch"
figure = "tx.gain_db"
min = 16
unit = "dB"
stretch = true
about = "gain, stretch"

[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 5
unit = "us"
at = {ramp_us = [0.01, 100]}
about = "settling | both ramps"

[[spec]]
name = "agreement"
figure = "model.sideband_error_db"
max = 1
unit = "dB"
about = "model against the transistors"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a digital bench that no corner bears on"
about = "bench failures"
"""

CONFIG = """include = "signoff/modulator.limits.toml"

[[spec]]
name = "if_level"
figure = "tx.if_mv"
min = 50
unit = "mV"
about = "IF level"
"""

CORE_LIMITS = CORNERS + """
[[spec]]
name = "sideband"
figure = "mix2_block.sideband_dbm"
min = -12
unit = "dBm"
about = "core alone"
"""

PENDING = """# Open items
modulator:spec:if_level     below 50 mV at ss
modulator:spec:agreement    not built: the model comes later
mix2:spec:sideband          follows the modulator

datasheet                   a part of the project's own
"""

VALUES = [
    ("gain", "tt", 20.0, "dB"), ("gain", "ss", 15.56, "dB"),
    ("current", "tt", 3.0, "mA"),
    ("gain_mismatch", "tt sample 1", 19.0, "dB"), ("gain_mismatch", "tt sample 2", 12.34, "dB"),
    ("gain_mismatch", "tt sample 3", 18.0, "dB"),
    ("gain_stretch", "tt", 20.0, "dB"), ("gain_stretch", "ss", 15.56, "dB"),
    ("settle", "tt ramp_us=0.01", 0.5, "us"), ("settle", "tt ramp_us=100", 0.0, "us"),
    ("settle", "ss ramp_us=0.01", 1.25, "us"), ("settle", "ss ramp_us=100", 2.5, "us"),
    ("failures", "tt", 0.0, ""),
    ("if_level", "tt", 55.0, "mV"), ("if_level", "ss", 45.0, "mV"),
]
CORE_VALUES = [("sideband", "tt", -20.0, "dBm"), ("sideband", "ss", -22.0, "dBm")]

# Worst value and verdict that signoff reports for each row
REPORT = {"gain": (15.56, "pass"), "current": (3.0, "pass"), "gain_mismatch": (12.34, "pass"),
          "gain_stretch": (15.56, None), "settle": (2.5, "pass"), "agreement": (None, "fail"),
          "failures": (0.0, "pass"), "if_level": (45.0, "fail")}
CORE_REPORT = {"sideband": (-22.0, "fail")}

MODEL = {"model_sideband_dbm": -18.7, "tx_sideband_dbm": -18.73, "model_irr_db": 39.0, "tx_irr_db": 37.5,
         "model_carrier_dbc": -50.0, "tx_carrier_dbc": -47.9, "model_cim3_dbc": -43.2, "tx_cim3_dbc": -42.9,
         "mask_550k_dbc": -23.6, "mask_2ch_dbm": -88.2, "mask_3ch_dbm": -91.3, "mask_peak_dbm": -12.0}

DOCUMENT = """# Title

Some prose.

<!-- make datasheet: results start -->
old results
<!-- make datasheet: results end -->

More prose.

<!-- make datasheet: model start -->
<!-- make datasheet: model end -->

Closing prose.
"""

README_TABLE = """| Row | Limit | tt | ss | Netlist | Status |
| --- | --- | --- | --- | --- | --- |
| gain | >= 10 dB | 20.0 | 15.6 | extracted core | met |
| current | <= 5 mA | 3.00 | n/a | extracted core | met |
| gain_mismatch | >= 10 dB | 12.3 (sample 2) | n/a | extracted core | met |
| gain_stretch | >= 16 dB | 20.0 | 15.6 | extracted core | stretch, missed |
| settle | <= 5 us | 0.50 | 2.50 | extracted core | met |
| agreement | <= 1 dB | none | none | model | not built, pending |
| failures | <= 0 | 0 | n/a | RTL | met |
| if_level | >= 50 mV | 55.0 | 45.0 | extracted core | missed, pending |
| mix2:sideband | >= -12 dBm | -20.0 | -22.0 | mix2 extracted | missed, pending |"""


def write_run(run, values, report, pending, folders):
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic"
                                                for row, where, value, unit in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    items = []
    for name, (worst, status) in report.items():
        if status:
            item = {"name": name, "status": status, "text": ""}
            items.append(item | {"pending": pending[name]} if name in pending else item)
    figures = {f"spec.{name}": worst for name, (worst, _) in report.items() if worst is not None}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures,
                                                 "checks": {"spec": {"items": items}}}))
    for bench, names in folders.items():
        for name in names:
            folder = run / "spec" / bench / name
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))


@pytest.fixture
def tree(tmp_path):
    """Two finished runs, of a small modulator configuration and of its core, with the documents to fill."""
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "doc").mkdir()
    files = {"signoff/modulator.limits.toml": LIMITS, "signoff/modulator.toml": CONFIG,
             "signoff/mix2.limits.toml": CORE_LIMITS, "signoff/mix2.toml": 'include = "signoff/mix2.limits.toml"\n',
             "signoff/pending": PENDING, "README.md": DOCUMENT, "doc/datasheet.md": DOCUMENT}
    for name, text in files.items():
        (root / name).write_text(text)
    reasons = {"if_level": "below 50 mV at ss", "agreement": "not built: the model comes later"}
    tx = ["tt", "ss"] + [f"tt_sample_{sample}" for sample in (1, 2, 3)]
    startup = [f"{corner}_ramp_us_{ramp}" for corner in ("tt", "ss") for ramp in (0.01, 100)]
    write_run(root / datasheet.BUILD / "modulator", VALUES, REPORT, reasons, {"tx": tx, "startup": startup})
    write_run(root / datasheet.BUILD / "mix2", CORE_VALUES, CORE_REPORT, {"sideband": "follows the modulator"},
              {"mix2_block": ["tt", "ss"]})
    return root


def add_model(tree):
    """A model bench at both corners, with its row measured and no longer pending."""
    run = tree / datasheet.BUILD / "modulator"
    for corner, error in (("tt", 0.03), ("ss", 0.05)):
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(EXTRACTED.format(bench="model"))
        printed = MODEL | {"sideband_error_db": error}
        (folder / "command.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in printed.items()))
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("agreement,tt,0.03,dB,schematic\nagreement,ss,0.05,dB,schematic\n")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.agreement"] = 0.05
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "agreement":
            item["status"] = "pass"
            del item["pending"]
    (run / "report.json").write_text(json.dumps(report))
    pending = tree / "signoff" / "pending"
    pending.write_text("".join(line for line in pending.read_text().splitlines(True) if "agreement" not in line))


def run_tool(tree, *options):
    arguments = ["--tree", str(tree), "--label", "test run", "--readme", str(tree / "README.md"),
                 "--datasheet", str(tree / "doc" / "datasheet.md")]
    for plot in datasheet.PLOTS:
        arguments += ["--leave-out", plot]
    return datasheet.main(arguments + list(options))


def table_of(text, block="results"):
    """Rows of the markdown table between the block's markers, as lists of cells."""
    inside = text.split(datasheet.marker(block, False))[1].split(datasheet.marker(block, True))[0]
    return [[cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
            for line in inside.splitlines() if line.startswith("|")]


def rows_of(tree):
    return {row.name: row for row in datasheet.read_config(tree, "modulator")[1]}


# KNOWN TABLE
def test_known_table(tree):
    assert run_tool(tree) == 0
    readme = (tree / "README.md").read_text()
    assert README_TABLE in readme
    assert "old results" not in readme
    assert readme.startswith("# Title\n\nSome prose.\n\n") and readme.endswith("\n\nClosing prose.\n")
    assert "Written by `make datasheet` from the test run." in readme
    assert "test run holds no run of the model bench" in readme


def test_datasheet_has_the_same_figures_as_the_readme(tree):
    assert run_tool(tree) == 0
    short = table_of((tree / "README.md").read_text())
    full = table_of((tree / "doc" / "datasheet.md").read_text())
    assert full[0] == ["Row", "Figure", "Limit", "tt", "ss", "Netlist", "Run", "Status"]
    columns = [full[0].index(name) for name in short[0]]
    assert [[line[index] for index in columns] for line in full] == short
    assert full[6][1] == r"settling \| both ramps"
    assert full[2][6] == "test run, tx" and full[-1][6] == "test run, mix2_block"


def test_schematic_runs_are_named_so(tree):
    for folder in (tree / datasheet.BUILD / "mix2" / "spec" / "mix2_block").iterdir():
        (folder / "cells.spice").write_text(SCHEMATIC.format(bench="mix2_block"))
    assert run_tool(tree) == 0
    assert table_of((tree / "README.md").read_text())[-1][4] == "schematic"


def test_runs_on_mixed_netlists_fail(tree):
    folder = tree / datasheet.BUILD / "mix2" / "spec" / "mix2_block" / "ss"
    (folder / "cells.spice").write_text(SCHEMATIC.format(bench="mix2_block"))
    assert run_tool(tree) == 1


# WORST VALUE
@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(tree, order):
    row = rows_of(tree)["gain_mismatch"]
    entries = [(f"tt sample {sample}", value, "dB", "schematic") for sample, value in ((1, 19.0), (2, 12.5), (3, 14.0))]
    cells, worst, met = datasheet.judge(row, entries[::order])
    assert cells == {"tt": (12.5, 2)}
    assert worst == (12.5, "tt sample 2") and met


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_either_order(tree, order):
    row = rows_of(tree)["settle"]
    entries = [("tt ramp_us=0.01", 0.5), ("tt ramp_us=100", 6.0), ("ss ramp_us=0.01", 1.5), ("ss ramp_us=100", 1.0)]
    cells, worst, met = datasheet.judge(row, [(where, value, "us", "schematic") for where, value in entries[::order]])
    assert cells == {"tt": (6.0, None), "ss": (1.5, None)}
    assert worst == (6.0, "tt ramp_us=100") and not met


@pytest.mark.parametrize("values, expected", [((30.0, 25.0), (25.0, "ss")), ((25.0, 30.0), (25.0, "tt"))])
def test_worst_corner_of_a_lower_bound(tree, values, expected):
    row = rows_of(tree)["gain"]
    entries = [(corner, value, "dB", "schematic") for corner, value in zip(("tt", "ss"), values)]
    assert datasheet.judge(row, entries)[1] == expected


# MISSING AND GARBLED INPUTS
def drop_values(tree, *lines):
    path = tree / datasheet.BUILD / "modulator" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if line.strip() not in lines))


def test_missing_row_fails_and_writes_nothing(tree, capsys):
    drop_values(tree, "current,tt,3.0,mA,schematic")
    report = tree / datasheet.BUILD / "modulator" / "report.json"
    report.write_text(report.read_text().replace('"spec.current": 3.0, ', ""))
    assert run_tool(tree) == 1
    assert "no figure for row current" in capsys.readouterr().err
    assert (tree / "README.md").read_text() == DOCUMENT


def test_missing_row_may_be_allowed_by_name(tree):
    drop_values(tree, "current,tt,3.0,mA,schematic")
    report = tree / datasheet.BUILD / "modulator" / "report.json"
    report.write_text(report.read_text().replace('"spec.current": 3.0, ', ""))
    assert run_tool(tree, "--allow-missing", "current") == 0
    line = next(line for line in table_of((tree / "README.md").read_text()) if line[0] == "current")
    assert line[2:4] == ["none", "n/a"] and line[-1] == "no figure"


def test_missing_corner_fails(tree, capsys):
    drop_values(tree, "gain,ss,15.56,dB,schematic")
    assert run_tool(tree) == 1
    assert "no gain at ss" in capsys.readouterr().err


def test_missing_sample_fails(tree, capsys):
    drop_values(tree, "gain_mismatch,tt sample 3,18.0,dB,schematic")
    assert run_tool(tree) == 1
    assert "2 samples, not 3" in capsys.readouterr().err


def test_missing_condition_fails(tree, capsys):
    drop_values(tree, "settle,ss ramp_us=100,2.5,us,schematic")
    assert run_tool(tree) == 1
    assert "no settle at ss ramp_us=100" in capsys.readouterr().err


def test_value_at_an_unknown_point_fails(tree, capsys):
    path = tree / datasheet.BUILD / "modulator" / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain,ff,21.0,dB,schematic\n")
    assert run_tool(tree) == 1
    assert "'ff'" in capsys.readouterr().err


def test_garbled_value_fails(tree):
    path = tree / datasheet.BUILD / "mix2" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-22.0", "-22 dBm"))
    assert run_tool(tree) == 1


def test_missing_core_run_fails(tree, capsys):
    (tree / datasheet.BUILD / "mix2" / "report.json").unlink()
    assert run_tool(tree) == 1
    assert "mix2" in capsys.readouterr().err


def test_report_that_disagrees_with_values_fails(tree, capsys):
    report = tree / datasheet.BUILD / "modulator" / "report.json"
    report.write_text(report.read_text().replace('"spec.gain": 15.56', '"spec.gain": 14.0'))
    assert run_tool(tree) == 1
    assert "gives gain as 14.0" in capsys.readouterr().err


def test_pending_of_another_tree_fails(tree, capsys):
    pending = tree / "signoff" / "pending"
    pending.write_text(pending.read_text().replace("below 50 mV at ss", "something else"))
    assert run_tool(tree) == 1
    assert "if_level" in capsys.readouterr().err


def test_stale_allowance_fails(tree, capsys):
    assert run_tool(tree, "--allow-missing", "gain") == 1
    assert "drop it from --allow-missing" in capsys.readouterr().err


def test_allowance_for_no_row_fails(tree, capsys):
    assert run_tool(tree, "--allow-missing", "gian") == 1
    assert "gian" in capsys.readouterr().err


# MARKERS
START, END = datasheet.marker("results", False), datasheet.marker("results", True)


def test_markers_keep_the_prose_around_them():
    text = datasheet.between_markers(DOCUMENT, "results", "new", Path("README.md"))
    assert text == DOCUMENT.replace(f"{START}\nold results\n{END}", f"{START}\n\nnew\n\n{END}")


@pytest.mark.parametrize("block, edit", [
    ("results", lambda text: text.replace(START, "")),
    ("results", lambda text: text.replace(END, "")),
    ("results", lambda text: text + START + "\n"),
    ("model", lambda text: text + datasheet.marker("model", True) + "\n"),
    ("results", lambda text: text.replace(START, "@").replace(END, START).replace("@", END)),
])
def test_markers_missing_doubled_or_crossed_fail(block, edit):
    with pytest.raises(datasheet.InputError):
        datasheet.between_markers(edit(DOCUMENT), block, "new", Path("README.md"))


def test_marker_in_the_datasheet_alone_fails_and_writes_nothing(tree):
    path = tree / "doc" / "datasheet.md"
    path.write_text(DOCUMENT + datasheet.marker("results", True) + "\n")
    assert run_tool(tree) == 1
    assert (tree / "README.md").read_text() == DOCUMENT


def test_second_run_gives_the_same_documents(tree):
    assert run_tool(tree) == 0
    first = (tree / "README.md").read_text(), (tree / "doc" / "datasheet.md").read_text()
    assert run_tool(tree) == 0
    assert ((tree / "README.md").read_text(), (tree / "doc" / "datasheet.md").read_text()) == first


# MODEL TABLE
def test_model_table(tree):
    add_model(tree)
    assert run_tool(tree) == 0
    text = (tree / "README.md").read_text()
    model = table_of(text, "model")
    assert model[0] == ["Figure", "Unit", "Netlist", "tt", "ss"]
    assert ["Wanted sideband, model", "dBm", "model", "-18.70", "-18.70"] in model
    assert ["Wanted sideband, transistors", "dBm", "extracted core", "-18.73", "-18.73"] in model
    assert ["GFSK record, three or more channels off", "dBm", "model", "-91.30", "-91.30"] in model
    assert len(model) == 2 + len(datasheet.MODEL_FIGURES)
    line = next(line for line in table_of(text) if line[0] == "agreement")
    assert line[2:] == ["0.03", "0.05", "model", "met"]


def test_model_figure_missing_fails(tree, capsys):
    add_model(tree)
    log = tree / datasheet.BUILD / "modulator" / "spec" / "model" / "ss" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("tx_irr_db")))
    assert run_tool(tree) == 1
    assert "tx_irr_db" in capsys.readouterr().err


def test_model_corner_missing_fails(tree, capsys):
    add_model(tree)
    log = tree / datasheet.BUILD / "modulator" / "spec" / "model" / "ss" / "command.log"
    log.unlink()
    assert run_tool(tree) == 1
    assert "command.log" in capsys.readouterr().err


def test_model_log_that_disagrees_with_values_fails(tree, capsys):
    add_model(tree)
    log = tree / datasheet.BUILD / "modulator" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("sideband_error_db = 0.0300", "sideband_error_db = 0.0400"))
    assert run_tool(tree) == 1
    assert "agreement" in capsys.readouterr().err


# CONFIGURATION WITH CORNERS OF ITS OWN
RANGE_CONFIG = """[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.2
temp = 27
params = {vbb = 0.7}

[[corner]]
name = "hot_high"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vbb = 0.8}

[[corner]]
name = "hot_above"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
params = {vbb = 0.85}

[[spec]]
name = "cim3"
figure = "tx.cim3_dbc"
max = -40
unit = "dBc"
corners = ["tt_low", "hot_high"]
reason = "the ends of the range"
about = "CIM3"

[[spec]]
name = "hd3"
figure = "bbgm.hd3_dbc"
max = -50
unit = "dBc"
corners = ["tt_low"]
reason = "the typical end alone"
about = "bbgm HD3"

[[spec]]
name = "cim3_above"
figure = "tx.cim3_dbc"
max = -40
unit = "dBc"
corners = ["hot_above"]
reason = "above the range"
stretch = true
about = "CIM3 above the range"
"""
RANGE_VALUES = [("cim3", "tt_low", -44.5, "dBc"), ("cim3", "hot_high", -40.58, "dBc"),
                ("hd3", "tt_low", -61.0, "dBc"), ("cim3_above", "hot_above", -35.91, "dBc")]
RANGE_REPORT = {"cim3": (-40.58, "pass"), "hd3": (-61.0, "pass"), "cim3_above": (-35.91, None)}
RANGE_MARKERS = f"\n{datasheet.marker('range', False)}\n{datasheet.marker('range', True)}\n"
RANGE_TABLE = "\n".join([
    "| Corner | Process | Supply (V) | Temperature (C) | Passives | Baseband common mode (V) "
    "| cim3 (<= -40 dBc) | hd3 (<= -50 dBc) | cim3_above (stretch, <= -40 dBc) |",
    "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    "| tt_low | tt | 1.2 | 27 | typical | 0.7 | -44.5 | -61.0 | n/a |",
    "| hot_high | ss | 1.08 | 85 | wcs | 0.8 | -40.6 | n/a | n/a |",
    "| hot_above | ss | 1.08 | 85 | res wcs, cap typical, hbt typical | 0.85 | n/a | n/a | -35.9 |",
])


def add_range(tree):
    """A finished run of a configuration whose corners are not the modulator's, with markers in the datasheet."""
    (tree / "signoff" / "range.toml").write_text(RANGE_CONFIG)
    write_run(tree / datasheet.BUILD / "range", RANGE_VALUES, RANGE_REPORT, {},
              {"tx": ["tt_low", "hot_high", "hot_above"], "bbgm": ["tt_low"]})
    for bench, names in (("tx", ["tt_low", "hot_high", "hot_above"]), ("bbgm", ["tt_low"])):
        for name in names:
            path = tree / datasheet.BUILD / "range" / "spec" / bench / name / "cells.spice"
            path.write_text(SCHEMATIC.format(bench=bench))
    datasheet_path = tree / "doc" / "datasheet.md"
    datasheet_path.write_text(datasheet_path.read_text() + RANGE_MARKERS)


def test_own_corners_get_a_table_of_their_own(tree):
    add_range(tree)
    assert run_tool(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    assert RANGE_TABLE in text
    assert "configuration range, whose runs simulated the schematic." in text
    assert "Rows not met: cim3_above is stretch, missed at hot_above." in text
    assert table_of(text)[0] == ["Row", "Figure", "Limit", "tt", "ss", "Netlist", "Run", "Status"]
    assert "range" not in (tree / "README.md").read_text()


def test_own_table_names_a_miss_of_a_binding_row(tree):
    add_range(tree)
    path = tree / datasheet.BUILD / "range" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("hot_high,-40.58", "hot_high,-39.5"))
    report = tree / datasheet.BUILD / "range" / "report.json"
    report.write_text(report.read_text().replace("-40.58", "-39.5").replace('"status": "pass"', '"status": "fail"', 1))
    assert run_tool(tree) == 0
    text = (tree / "doc" / "datasheet.md").read_text()
    assert "Rows not met: cim3 is missed at hot_high; cim3_above is stretch, missed at hot_above." in text


def test_own_table_without_its_markers_fails_and_writes_nothing(tree, capsys):
    add_range(tree)
    path = tree / "doc" / "datasheet.md"
    path.write_text(path.read_text().replace(RANGE_MARKERS, ""))
    assert run_tool(tree) == 1
    assert "make datasheet: range start" in capsys.readouterr().err
    assert (tree / "README.md").read_text() == DOCUMENT


def test_own_table_with_a_missing_corner_fails(tree, capsys):
    add_range(tree)
    path = tree / datasheet.BUILD / "range" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "hot_high" not in line))
    report = tree / datasheet.BUILD / "range" / "report.json"
    report.write_text(report.read_text().replace("-40.58", "-44.5"))
    assert run_tool(tree) == 1
    assert "no range:cim3 at hot_high" in capsys.readouterr().err
