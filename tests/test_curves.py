import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import curves  # noqa: E402
from measure.data import MeasureError  # noqa: E402


def _write_table(path, scale_name, scale, columns, complex_values=False):
    with open(path, "w") as handle:
        header = [scale_name]
        for name in columns:
            header += [name, name] if complex_values else [name]
        handle.write(" " + " ".join(header) + "\n")
        for k in range(scale.size):
            row = [scale[k]]
            for values in columns.values():
                row += [values[k].real, values[k].imag] if complex_values else [values[k]]
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# decimation

def test_resample_of_a_ramp_on_uneven_points():
    scale = np.array([0.0, 0.1, 0.15, 1.0, 2.5, 4.0])
    grid, (ramp,) = curves.resample(scale, [2 * scale + 1], 0.0, 4.0, 5)
    assert grid == pytest.approx([0, 1, 2, 3, 4])
    assert ramp == pytest.approx([1, 3, 5, 7, 9])


def test_resample_in_log_scale():
    frequency = np.array([100.0, 1e3, 1e4])
    grid, (decades,) = curves.resample(frequency, [np.log10(frequency)], 100.0, 1e4, 5, log=True)
    assert grid == pytest.approx([100, 316.2278, 1e3, 3162.278, 1e4], rel=1e-6)
    assert decades == pytest.approx([2, 2.5, 3, 3.5, 4])


@pytest.mark.parametrize("start, stop, rows", [(-1.0, 2.0, 10), (0.0, 5.0, 10), (2.0, 1.0, 10), (0.0, 1.0, 1)])
def test_resample_outside_the_run_fails(start, stop, rows):
    scale = np.linspace(0, 4, 9)
    with pytest.raises(MeasureError):
        curves.resample(scale, [scale], start, stop, rows)


# records of each bench on made-up runs

def test_settle_curve_starts_before_the_step(tmp_path):
    t_step, tau = 3.05e-6, 150e-9
    time = np.linspace(0, 6.2e-6, 6201)
    out = 1.3 + 0.85 * np.where(time > t_step, 1 - np.exp(-(time - t_step) / tau), 0.0)
    col = np.where(time > t_step, 1.64, 1.78)
    _write_table(tmp_path / "settle.dat", "time", time, {"v(col_0)": col, "v(out_0)": out})
    (tmp_path / "settle.meta").write_text(f"t_step = {t_step}\nt_final_start = 5.55e-6\nt_final_stop = 6.05e-6\n")
    header, rows = curves.settle_curve(str(tmp_path))
    table = np.array(list(rows))
    assert header == ["time_us", "col_v", "out_v"]
    assert table.shape == (curves.SETTLE_ROWS, 3)
    assert table[0] == pytest.approx([-0.2, 1.78, 1.3])
    assert table[-1, 0] == pytest.approx(3.0)
    assert table[-1, 2] == pytest.approx(2.15, abs=1e-6)
    one_tau = np.interp(0.15, table[:, 0], table[:, 2])
    assert one_tau == pytest.approx(1.3 + 0.85 * (1 - np.exp(-1)), abs=2e-3)


def _stability_run(folder, loops):
    """Closed-loop voltages whose loop gains are exactly `loops` (by lane)."""
    frequency = np.logspace(2, 9, 281)
    columns = {}
    for lane, loop in loops.items():
        columns[f"v(inp_{lane})"] = np.ones(frequency.size, dtype=complex)
        columns[f"v(x{lane}.inn)"] = np.full(frequency.size, loop / (loop + 1), dtype=complex)
    _write_table(folder / "stability.dat", "frequency", frequency, columns, complex_values=True)


def test_loop_curve_keeps_the_two_configurations_apart(tmp_path):
    _stability_run(tmp_path, {"amp": 100.0, "rst": 10.0})
    header, rows = curves.loop_curve(str(tmp_path))
    table = np.array(list(rows))
    assert header == ["frequency_hz", "amplify_db", "amplify_deg", "reset_db", "reset_deg"]
    assert table.shape == (curves.LOOP_ROWS, 5)
    assert table[[0, -1], 0] == pytest.approx([100, 1e9])
    assert table[:, 1] == pytest.approx(40.0)
    assert table[:, 3] == pytest.approx(20.0)
    assert table[:, 2] == pytest.approx(0.0, abs=1e-9)


def test_loop_curve_with_a_cut_row_fails(tmp_path):
    _stability_run(tmp_path, {"amp": 100.0, "rst": 10.0})
    text = (tmp_path / "stability.dat").read_text().splitlines()
    (tmp_path / "stability.dat").write_text("\n".join(text[:-1]) + "\n" + text[-1][:10] + "\n")
    with pytest.raises(MeasureError):
        curves.loop_curve(str(tmp_path))


def test_level_table_measures_from_the_line_of_the_span():
    # six levels on a gain of 6 and one past the span 0.3 V low: 0.3 / (6 x 4) = 1.25% of the span
    inputs = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    outputs = [1.3 + 6 * x for x in inputs[:5]] + [1.3 + 30 - 0.3]
    rows = curves.level_table(inputs, outputs, 5)
    assert [row[3] for row in rows] == [1, 1, 1, 1, 1, 0]
    assert [row[4] for row in rows[:5]] == pytest.approx([0, 0, 0, 0, 0], abs=1e-9)
    assert rows[5][4] == pytest.approx(-1.25)


def test_level_table_of_a_flat_output_fails():
    with pytest.raises(MeasureError):
        curves.level_table([0.0, 1.0, 2.0], [1.3, 1.3, 1.3], 3)


META = {"t0": 1e-6, "t_rst": 3e-6, "t_hs": 5e-6, "t_he": 15e-6, "t_lc": 18e-6, "t_ls": 20.5e-6, "t_le": 30.5e-6}


def test_sequence_events_follow_the_drive():
    events = curves.sequence_events(META)
    assert [event[0] for event in events] == [0.0, 1e-6, 3e-6, 5e-6, 15e-6, 18e-6, 20.5e-6, 30.5e-6]
    levels = {event[4]: event[1:4] for event in events}
    assert levels["HCG reset"] == (1, 1, 0)
    assert levels["HCG signal"] == (0, 1, 0)
    assert levels["LCG clamp"] == (1, 1, 1)
    assert levels["LCG reset"] == (1, 0, 1)


def test_sequence_events_out_of_order_fail():
    with pytest.raises(MeasureError):
        curves.sequence_events(dict(META, t_lc=14e-6))
    with pytest.raises(MeasureError):
        curves.sequence_events({name: value for name, value in META.items() if name != "t_ls"})


# run folders and the command line

def _folder(build, bench, corner):
    folder = build / f"column.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def test_run_folder_takes_the_one_with_the_rows_supply(tmp_path):
    found = _folder(tmp_path, "lcg_linearity", "ss_cold_temp_0_vdd_3.0")
    assert curves.run_folder("lcg_linearity", "ss_cold", str(tmp_path)) == str(found)
    _folder(tmp_path, "lcg_linearity", "ss_cold_temp_70_vdd_3.0")
    with pytest.raises(MeasureError):
        curves.run_folder("lcg_linearity", "ss_cold", str(tmp_path))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        curves.record("settle", "ss_hot", "curves", build=str(tmp_path), runs=str(tmp_path / "runs"))
    done = subprocess.run([sys.executable, "-m", "measure.curves", "settle", "nocorner"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "missing" in done.stderr


def test_record_names_its_target_and_reads_back(tmp_path):
    _stability_run(_folder(tmp_path, "stability", "tt"), {"amp": 100.0, "rst": 10.0})
    (path,) = curves.record("stability", "tt", "corners", build=str(tmp_path), runs=str(tmp_path / "runs"))
    with open(path) as handle:
        assert handle.readline().startswith("# make corners: python3 -m measure.curves stability tt")
    table = curves.read_csv(path, ["frequency_hz", "amplify_db", "amplify_deg", "reset_db", "reset_deg"])
    assert table["reset_db"] == pytest.approx(20.0, abs=1e-5)


@pytest.mark.parametrize("text", [
    "frequency_hz,amplify_db\n100,40\n",
    "# x\nfrequency_hz,reset_db\n100,40\n",
    "# x\nfrequency_hz,amplify_db\n100,forty\n",
    "# x\nfrequency_hz,amplify_db\n100\n",
    "# x\nfrequency_hz,amplify_db\n",
    "# x\nfrequency_hz,amplify_db\n100,nan\n",
])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "curve.csv").write_text(text)
    with pytest.raises(MeasureError):
        curves.read_csv(str(tmp_path / "curve.csv"), ["frequency_hz", "amplify_db"])


# offset samples

def _samples(build, values):
    for number, value in values.items():
        folder = _folder(build, "offset", f"tt_sample_{number}")
        (folder / "post.log").write_text(f"* hcg_offset_mv: out less vclamp\nhcg_offset_mv = {value}\n")


def test_offset_samples_in_numeric_order(tmp_path):
    _samples(tmp_path, {1: "1.5", 10: "-2.25", 2: "0.125"})
    assert curves.offset_samples(str(tmp_path), 3) == [(1, 1.5), (2, 0.125), (10, -2.25)]
    with pytest.raises(MeasureError):
        curves.offset_samples(str(tmp_path), 300)


@pytest.mark.parametrize("text", ["", "hcg_offset_mv = nan\n", "hcg_offset_mv = 1.2.3\n",
                                  "hcg_offset_mv = 1\nhcg_offset_mv = 2\n"])
def test_garbled_offset_sample_fails(tmp_path, text):
    folder = _folder(tmp_path, "offset", "tt_sample_1")
    (folder / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        curves.offset_samples(str(tmp_path))


def test_no_offset_samples_fail(tmp_path):
    _folder(tmp_path, "offset", "tt")
    with pytest.raises(MeasureError):
        curves.offset_samples(str(tmp_path))


# sign-off records

def _signoff_run(build, verdict="SIGNOFF OPEN"):
    spec = build / "column" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| gain | at most 2 |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nfunction_typ,tt,0.33,%,schematic\n")
    output = build / "output.txt"
    output.write_text(f"checks...\n        note: col_sink, bias: simulated from the SPICE netlist\n{verdict}\n")
    return str(output)


def test_signoff_record_keeps_table_values_and_verdict(tmp_path):
    output = _signoff_run(tmp_path / "build")
    runs = tmp_path / "runs"
    assert curves.record_signoff("column", output, str(tmp_path / "build"), str(runs)) == "SIGNOFF OPEN"
    assert (runs / "signoff" / "column.values.csv").read_text().startswith("row,where,value")
    assert (runs / "signoff" / "column.verdict.txt").read_text().splitlines() == [
        "note: col_sink, bias: simulated from the SPICE netlist", "SIGNOFF OPEN"]


def test_signoff_record_without_a_verdict_fails(tmp_path):
    output = _signoff_run(tmp_path / "build", verdict="Traceback (most recent call last)")
    with pytest.raises(MeasureError):
        curves.record_signoff("column", output, str(tmp_path / "build"), str(tmp_path / "runs"))
    os.remove(tmp_path / "build" / "column" / "spec" / "values.csv")
    with pytest.raises(MeasureError):
        curves.record_signoff("column", output, str(tmp_path / "build"), str(tmp_path / "runs"))
