"""Tests of the model bench's log reader and deck writer."""

import os
import stat

import pytest

from model import bench
from model.bench import BenchError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def block_figures():
    """Figures of the four block benches, each value distinct so that a swap shows."""
    ota = {f"dc_gain_{level}mv_db": 76.0 + k for k, level in enumerate(bench.OTA_LEVELS_MV)}
    ota.update(gm_in_us=70.0, noise_white_nv=19.5, fcorner_khz=58.0)
    junction = {f"c_out_{level}mv_ff": 800.0 + k for k, level in enumerate(bench.OUT_LEVELS_MV)}
    return {
        "ota_open_loop": ota,
        "sc_net_inject": bench.parse_log(read_case("model_bench_inject_log.txt"), "sc_net_inject"),
        "sc_net_junction": junction,
        "col_sink_dc": {"col_noise_uv": 62.9},
    }


# log reader

def test_log_figures_with_ngspice_lines_around_them():
    figures = bench.parse_log(read_case("model_bench_inject_log.txt"), "sc_net_inject")
    assert figures["inject_fc"] == -0.363609
    assert figures["release_fc"] == -0.757462
    assert figures["inn_after"] == 1.299755
    assert "TEMP" not in figures and len(figures) == 12


def test_missing_figure_fails_naming_it():
    text = read_case("model_bench_inject_log.txt").replace("release_fc = -0.757462\n", "")
    figures = block_figures()
    figures["sc_net_inject"] = bench.parse_log(text, "sc_net_inject")
    with pytest.raises(BenchError, match="sc_net_inject: no figure release_fc"):
        bench.block_inputs(figures)


@pytest.mark.parametrize("line", [
    "gm_in_us = ",
    "inject_fc = 1.2.3",
    "inject_fc = -0.36 fC",
    "frequency = 1.000000e+05,0.000000e+00",
])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError, match="unparsed figure"):
        bench.parse_log(read_case("model_bench_inject_log.txt") + line + "\n", "sc_net_inject")


@pytest.mark.parametrize("line", ["hcg_gain = nan", "hcg_gain = -inf"])
def test_figure_not_finite_fails(line):
    with pytest.raises(BenchError, match="not finite"):
        bench.parse_log(line + "\n", "hcg_read")


@pytest.mark.parametrize("line", [
    "Error: no such device or model name n.xota.xm1.nsg13_hv_nmos",
    "error: a column or output level was not found",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: cause unrecorded.",
    "Note: Transient op started",
])
def test_error_line_fails(line):
    with pytest.raises(BenchError, match="log line"):
        bench.parse_log(read_case("model_bench_inject_log.txt") + line + "\n", "sc_net_inject")


def test_figure_printed_twice_with_other_value_fails():
    with pytest.raises(BenchError, match="twice"):
        bench.parse_log("hcg_gain = 5.98\nhcg_gain = 5.99\n", "hcg_read")


# block figures to the model's inputs

def test_block_inputs_units_and_order():
    ota, switches, column = bench.block_inputs(block_figures())
    assert ota.levels == (1.25, 1.45, 1.70, 1.95, 2.20)
    assert ota.gains_db == (76.0, 77.0, 78.0, 79.0, 80.0)
    assert ota.gm == pytest.approx(70e-6)
    assert ota.white_density == pytest.approx(19.5e-9)
    assert ota.flicker_corner == pytest.approx(58e3)
    assert switches.reset_charge == pytest.approx(-0.363609e-15)
    assert switches.release_charge == pytest.approx(-0.757462e-15)
    assert switches.out_levels[0] == pytest.approx(1.30) and switches.out_levels[-1] == pytest.approx(2.30)
    assert len(switches.out_levels) == 11
    assert switches.out_capacitance[0] == pytest.approx(800e-15)
    assert switches.out_capacitance[-1] == pytest.approx(810e-15)
    assert column.sink_noise == pytest.approx(62.9e-6)


def test_mim_values_keep_each_geometry_to_its_own_figure():
    geometries = [(3.2e-6, 3.2e-6), (5.75e-6, 5.75e-6)]
    deck = bench.mim_deck(geometries)
    assert "x0 plate0 0 cap_cmim w=3.2e-06 l=3.2e-06" in deck
    assert "x1 plate1 0 cap_cmim w=5.75e-06 l=5.75e-06" in deck
    values = bench.mim_values({"c_0_ff": 15.87, "c_1_ff": 50.51}, geometries)
    assert values[(3.2e-6, 3.2e-6)] == pytest.approx(15.87e-15)
    assert values[(5.75e-6, 5.75e-6)] == pytest.approx(50.51e-15)
    with pytest.raises(BenchError, match="c_1_ff"):
        bench.mim_values({"c_0_ff": 15.87}, geometries)


# deck writer

def test_root_includes_are_rewritten():
    deck = bench.write_deck(read_case("model_bench_deck.sp"), "/run/header.spice", "/run/cells.spice", "/project")
    lines = deck.splitlines()
    assert lines[0] == "bench deck with two project includes"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".include /project/spice/gr_column.spice" in lines
    assert ".inc /project/benches/lane.spice" in lines
    assert "* $ROOT in a comment stays as it is" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("line", [
    ".include /somewhere/else.spice",
    ".lib $ROOT/models.lib mos_tt",
    "vsrc a 0 pwl file=$ROOT/wave.txt",
])
def test_deck_lines_that_bypass_the_corner_fail(line):
    with pytest.raises(BenchError):
        bench.write_deck("title\n" + line + "\n.end\n", "/run/header.spice", "/run/cells.spice", "/project")


# ngspice runs

def fake_ngspice(folder, log, status):
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as handle:
        handle.write(f"#!/bin/sh\nprintf '{log}'\nexit {status}\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)


def test_non_zero_exit_fails_with_its_error_line(tmp_path, monkeypatch):
    fake_ngspice(str(tmp_path), "Error: unknown subckt: xq a b nothing\\n", 1)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with pytest.raises(BenchError, match="exited with 1 .Error: unknown subckt"):
        bench.run_deck(str(tmp_path / "runs"), "broken", "broken\n.end\n")
    assert os.path.isfile(tmp_path / "runs" / "broken" / "run.sp")


def test_run_decks_gives_each_deck_its_figures(tmp_path, monkeypatch):
    fake_ngspice(str(tmp_path), "hcg_gain = 5.98\\n", 0)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    figures = bench.run_decks(str(tmp_path / "runs"), {"one": "one\n.end\n", "two": "two\n.end\n"})
    assert figures == {"one": {"hcg_gain": 5.98}, "two": {"hcg_gain": 5.98}}


def test_bench_outside_signoff_fails(monkeypatch):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        bench.bench()
