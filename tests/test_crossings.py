import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.crossings import main, read_record, write_tables  # noqa: E402
from measure.data import MeasureError  # noqa: E402

SETTLE = """settle fs_hot: step_v=0.85, settle_us=1.25
settle ss_bcs: step_v=0.851, settle_us=1.62
row hcg_settle, missed: 1.62 us (at most 1.5) at ss_bcs; 2 values from 1.25 to 1.62
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.settle/spec
"""


def test_figures_and_verdicts_are_read(tmp_path):
    (tmp_path / "settle.txt").write_text(SETTLE)
    figures, notes = read_record(str(tmp_path / "settle.txt"), "settle")
    assert figures == {"fs_hot": {"step_v": 0.85, "settle_us": 1.25}, "ss_bcs": {"step_v": 0.851, "settle_us": 1.62}}
    assert notes == ["row hcg_settle, missed: 1.62 us (at most 1.5) at ss_bcs; 2 values from 1.25 to 1.62"]


def test_table_puts_each_value_under_its_crossing(tmp_path):
    (tmp_path / "settle.txt").write_text(SETTLE)
    missing = write_tables(str(tmp_path), ["settle"], ["ss_bcs", "fs_hot"], "abc1234")
    assert missing == []
    text = (tmp_path / "table.md").read_text()
    assert "commit abc1234" in text
    assert "| settle | ss_bcs | fs_hot |" in text
    assert "| settle_us | 1.62 | 1.25 |" in text
    assert "| step_v | 0.851 | 0.85 |" in text
    assert "- row hcg_settle, missed" in text


def test_a_crossing_without_figures_is_marked_and_fails(tmp_path, capsys):
    (tmp_path / "settle.txt").write_text(SETTLE + "settle sf_cold: operating point failed\n")
    assert main([str(tmp_path), "settle", "--corners", "fs_hot,sf_cold,ss_bcs", "--commit", "abc1234"]) == 1
    text = (tmp_path / "table.md").read_text()
    assert "| settle_us | 1.25 | none | 1.62 |" in text
    assert "- settle sf_cold: operating point failed" in text
    assert "settle gave no figures at sf_cold" in capsys.readouterr().err


def test_every_crossing_with_figures_passes(tmp_path):
    (tmp_path / "settle.txt").write_text(SETTLE)
    assert main([str(tmp_path), "settle", "--corners", "fs_hot,ss_bcs", "--commit", "abc1234"]) == 0


@pytest.mark.parametrize("text", [
    SETTLE + "settle fs_hot: step_v=0.9, settle_us=1.1\n",
    SETTLE.replace("ss_bcs: step", "tt: step"),
])
def test_a_repeated_or_foreign_corner_fails(tmp_path, text):
    (tmp_path / "settle.txt").write_text(text)
    with pytest.raises(MeasureError):
        write_tables(str(tmp_path), ["settle"], ["fs_hot", "ss_bcs"], "abc1234")


def test_a_missing_record_fails(tmp_path):
    (tmp_path / "settle.txt").write_text(SETTLE)
    assert main([str(tmp_path), "settle", "column", "--corners", "fs_hot,ss_bcs", "--commit", "abc1234"]) == 1
