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
