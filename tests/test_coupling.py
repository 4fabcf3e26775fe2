"""Tests of the tile's neighbour coupling."""

import pytest

from measure import coupling
from measure.data import MeasureError

TILE = """* tile
.subckt gr_column_tile col_0 out_0 col_1 out_1 col_2 out_2 vss
C0 x1_inn col_0 0.2f
C1 x2_xnet_cser_b x1_inn 0.05f
C2 x1_inn vss 12f
C3 out_1 out_2 0.3f
C4 x0_xnet_cser_b out_1 1.5e-16
C5 x1_inn x1_ota 3f
C8 x1_inn x0_inn 7f
C6 col_1 col_2 4f
C7 out_1 vss
+ 20f
.ends
"""


def test_coupling_into_the_middle_strip():
    table = coupling.neighbour_coupling(coupling.tile_capacitors(TILE))
    assert table[("inn", "col")] == pytest.approx(0.2e-15)
    assert table[("inn", "cser_b")] == pytest.approx(0.05e-15)
    assert table[("out", "out")] == pytest.approx(0.3e-15)
    assert table[("out", "cser_b")] == pytest.approx(0.15e-15)
    # inn to inn is kept apart; the strip's own ota, vss and the neighbours' coupling to
    # each other do not count
    assert table[("inn", "inn")] == pytest.approx(7e-15)
    assert sum(table.values()) == pytest.approx(7.7e-15)


def test_coupling_printed_in_femtofarads(tmp_path, capsys):
    path = tmp_path / "tile.spice"
    path.write_text(TILE)
    assert coupling.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    # the neighbours' signals alone: col, out and the Cser plates
    assert "inn_from_neighbours_ff = 0.25" in lines
    assert "out_from_neighbours_ff = 0.45" in lines


def test_coupling_without_the_tile_or_its_victims_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.tile_capacitors(TILE.replace(".ends", ""))
    with pytest.raises(MeasureError):
        coupling.neighbour_coupling(coupling.tile_capacitors(TILE.replace("x1_inn", "x1_other")))
    with pytest.raises(MeasureError):
        coupling.tile_capacitors(TILE.replace("0.2f", "0.2q"))
    assert coupling.main([str(tmp_path / "missing.spice")]) == 1


HELD = """* strip between the end caps
.subckt gr_column_held col out vclamp vss
C0 inn vss 140f
C1 col inn 11f
C2 out vss 60f
C3 xnet_cser_b out
+ 37f
.ends
"""

ALONE = HELD.replace("gr_column_held", "gr_column").replace("60f", "40f").replace("140f", "132f")


def test_strip_totals_in_both_orders():
    totals = coupling.strip_totals(HELD, "gr_column_held")
    assert totals["inn"] == pytest.approx(151e-15)
    assert totals["out"] == pytest.approx(97e-15)
    # a node on either side of a capacitor counts once
    swapped = HELD.replace("C1 col inn", "C1 inn col").replace("C3 xnet_cser_b out", "C3 out xnet_cser_b")
    assert coupling.strip_totals(swapped, "gr_column_held") == pytest.approx(totals)


def test_middle_strip_totals_of_the_tile():
    totals = coupling.middle_totals(coupling.tile_capacitors(TILE))
    # x1_inn: 0.2 + 0.05 + 12 + 3 + 7 fF; out_1: 0.3 + 0.15 + 20 fF
    assert totals["inn"] == pytest.approx(22.25e-15)
    assert totals["out"] == pytest.approx(20.45e-15)


def test_held_and_alone_against_the_middle_strip(tmp_path, capsys):
    paths = {}
    for name, text in (("tile", TILE), ("held", HELD), ("alone", ALONE)):
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    assert coupling.main([str(paths["tile"]), "--held", str(paths["held"]), "--alone", str(paths["alone"])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "out_middle_ff = 20.45" in lines
    assert "out_held_ff = 97" in lines
    assert "out_held_less_middle_ff = 76.55" in lines
    assert "inn_alone_less_middle_ff = 120.8" in lines


def test_comparison_without_its_strip_or_nets_fails(tmp_path):
    tile = tmp_path / "tile.spice"
    tile.write_text(TILE)
    held = tmp_path / "held.spice"
    # the lone strip's netlist given as the held one has no subcircuit gr_column_held
    held.write_text(ALONE)
    assert coupling.main([str(tile), "--held", str(held)]) == 1
    with pytest.raises(MeasureError):
        coupling.strip_totals(HELD.replace("out vss 60f", "other vss 60f").replace("C3 xnet_cser_b out", "C3 xnet_cser_b x"),
                              "gr_column_held")
    with pytest.raises(MeasureError):
        coupling.middle_totals(coupling.tile_capacitors(TILE.replace("out_1", "out_9")))
    assert coupling.main([str(tile), "--ends", str(held)]) == 2
    assert coupling.main([str(tile), "--held"]) == 2
