import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import model_fit  # noqa: E402


def header(tmp_path, lines=(".param vdd=1.08",)):
    path = tmp_path / "header.spice"
    path.write_text("* ss_hot\n.lib models.lib mos_ss\n.temp 85\n" + "\n".join(lines) + "\n")
    return path


def last_supply(deck):
    values = re.findall(r"(?im)^\.param\b.*\bvdd=(\S+)", deck)
    return values[-1]


@pytest.mark.parametrize("build", [model.tx_deck, model.bbgm_deck, model.lobuf_deck,
                                   lambda head, cells: model.mix_deck(head, cells, 0.16, 0.08)])
def test_corner_supply_comes_after_the_bench_supply(tmp_path, build):
    deck = build(header(tmp_path), "* cells")
    assert re.search(r"(?im)^\.param\b.*\bvdd=1\.2\b", deck)
    assert last_supply(deck) == "1.08"


def test_header_without_supply_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.tx_deck(header(tmp_path, lines=()), "* cells")


def test_tx_deck_keeps_the_tx_drive_and_transient():
    deck = model.tx_deck(ROOT / "benches" / "tx.sp", "* cells")
    assert model.transient(ROOT / "benches" / "tx.sp") in deck
    assert "xdut vdd 0 lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn out_p out_n modulator" in deck
    assert ".subckt modulator" in deck
    assert model.drive() == pytest.approx((0.2, 0.3))


def test_mix_deck_sets_the_node_levels(tmp_path):
    deck = model.mix_deck(header(tmp_path), "* cells", 0.159, 0.0791)
    assert re.search(r"(?m)^\.param rlo=450 alo=0\.24 lo_node=0\.159$", deck)
    assert re.search(r"(?m)^\.param rbb=1050 abb=0\.08 bb_node=0\.0791$", deck)


def test_missing_bench_parameter_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.circuit(ROOT / "benches" / "model_mix.sp", {"no_such_level": 1.0})


def test_missing_generator_fails(tmp_path):
    parameters = {name: 1 + 0j for name in model_fit.PARAMETERS}
    with pytest.raises(model.BenchError, match="missing"):
        model.model_gfsk(tmp_path, parameters, tmp_path / "gfsk_tx.sv")


def test_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.simulate(tmp_path, "broken", "broken deck\nr1 a 0\n.control\nrun\n.endc\n.end\n")


def test_missing_generator_stops_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main(["--generator", str(tmp_path / "gfsk_tx.sv")]) == 1
    assert not list(tmp_path.glob("*.sp"))
