"""Tests of the comparison of the model with the transistors' records."""

import os
import shutil

import pytest

from model import comparison
from model.comparison import ComparisonError

CASES = os.path.join(os.path.dirname(__file__), "cases", "comparison")
CORNERS = [("tt", 3.3, 27), ("ss_hot", 3.0, 70)]


def copy_cases(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(CASES, folder)
    return folder


def rows(sections, corner):
    return {row.split(" | ")[0][2:]: row for row in dict(sections)[corner]}


def test_model_beside_transistors_at_each_corner():
    sections = comparison.compare(os.path.join(CASES, "model.txt"), CASES, CORNERS)
    assert [title for title, _ in sections] == ["tt (3.3 V, 27 C)", "ss_hot (3 V, 70 C)"]
    tt = rows(sections, "tt (3.3 V, 27 C)")
    hot = rows(sections, "ss_hot (3 V, 70 C)")
    assert tt["hcg_gain"] == "| hcg_gain | 6.03 | 6 | +0.50 % | column.hcg_gain |"
    assert hot["hcg_gain"] == "| hcg_gain | 5.94 | 6 | -1.00 % | column.hcg_gain |"
    assert tt["reset_sample_uv"] == "| reset_sample_uv | 50 | 80 | -37.50 % | noise.reset_sample_uv |"
    assert hot["hcg_inl_pct"] == "| hcg_inl_pct | 0.003 | 0.002 | +50.00 % | hcg_linearity.inl_pct |"
    assert "(temp=0 vdd=3.0)" in tt["lcg_inl_pct"] and "| 0.0005 | 0.0005 | +0.00 % |" in tt["lcg_inl_pct"]
    assert "-1.429 to 6.535, sigma 1.55" in tt["hcg_offset_mv"]
    assert "mismatch run at tt only" in hot["hcg_offset_mv"]
    assert "none recorded" in tt["dr_db"]
    assert "gain_agreement_pct" not in tt and "hcg_gain_transistors" not in tt


def test_output_says_what_wrote_it(tmp_path):
    output = tmp_path / "comparison.md"
    comparison.write(os.path.join(CASES, "model.txt"), CASES, str(output), CORNERS)
    first = output.read_text().splitlines()[0]
    assert first.startswith("Written by python3 -m model.comparison")


def test_missing_record_fails(tmp_path):
    folder = copy_cases(tmp_path)
    os.remove(folder / "noise.txt")
    with pytest.raises(ComparisonError, match="noise.txt: missing"):
        comparison.compare(str(folder / "model.txt"), str(folder), CORNERS)


def test_record_without_the_corner_fails(tmp_path):
    folder = copy_cases(tmp_path)
    text = (folder / "column.txt").read_text()
    (folder / "column.txt").write_text("".join(line + "\n" for line in text.splitlines() if "ss_hot" not in line))
    with pytest.raises(ComparisonError, match="column.txt: no run at ss_hot"):
        comparison.compare(str(folder / "model.txt"), str(folder), CORNERS)


def test_model_without_a_corner_fails():
    with pytest.raises(ComparisonError, match="no model run at ff_cold"):
        comparison.compare(os.path.join(CASES, "model.txt"), CASES, CORNERS + [("ff_cold", 3.6, 0)])


def test_failed_model_run_fails(tmp_path):
    folder = copy_cases(tmp_path)
    text = (folder / "model.txt").read_text().splitlines()
    text[1] = "model ss_hot: the command of bench model exited with 1: error: model bench: hcg_read: no figure"
    (folder / "model.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ComparisonError, match="model at ss_hot gave no figures"):
        comparison.compare(str(folder / "model.txt"), str(folder), CORNERS)


@pytest.mark.parametrize("value", ["6.0.1", "", "nan", "5.9..6.1"])
def test_garbled_value_fails(tmp_path, value):
    folder = copy_cases(tmp_path)
    text = (folder / "column.txt").read_text().replace("column tt: hcg_gain=6,", f"column tt: hcg_gain={value},")
    (folder / "column.txt").write_text(text)
    with pytest.raises(ComparisonError, match="unparsed value"):
        comparison.compare(str(folder / "model.txt"), str(folder), CORNERS)


def test_corners_come_from_the_limits():
    names = [name for name, _, _ in comparison.corners_of()]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_fault_rows_before_and_after():
    table = {row.split(" | ")[0][2:]: row for row in comparison.fault_rows(
        os.path.join(CASES, "model.txt"), os.path.join(CASES, "model_fault.txt"))}
    assert table["hcg_gain"] == "| hcg_gain | 6.03 | 4.6 | -23.71 % |"
    assert table["hcg_noise_uv"] == "| hcg_noise_uv | 90 | 110 | +22.22 % |"


def test_fault_rows_in_the_other_order():
    table = {row.split(" | ")[0][2:]: row for row in comparison.fault_rows(
        os.path.join(CASES, "model_fault.txt"), os.path.join(CASES, "model.txt"))}
    assert table["hcg_gain"] == "| hcg_gain | 4.6 | 6.03 | +31.09 % |"


def test_fault_rows_without_a_run_fail(tmp_path):
    empty = tmp_path / "after.txt"
    empty.write_text("Not a sign-off.\n")
    with pytest.raises(ComparisonError, match="no line of bench model"):
        comparison.fault_rows(os.path.join(CASES, "model.txt"), str(empty))


def test_fault_rows_missing_a_figure_fail(tmp_path):
    short = tmp_path / "after.txt"
    short.write_text("model tt: hcg_gain=4.6\n")
    with pytest.raises(ComparisonError, match="no lcg_gain at tt"):
        comparison.fault_rows(os.path.join(CASES, "model.txt"), str(short))
