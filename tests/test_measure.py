import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import benches, figures  # noqa: E402
from measure.data import MeasureError, check_operating_point, read_meta, read_table, trapezoid  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# slope gain

def test_slope_gain_ignores_a_fixed_offset():
    # 7.4 mV of injection offset on both levels leaves the slope exact
    offset = 0.0074
    gain = figures.slope_gain(1.3 + offset + 6 * 0.02, 1.3 + offset + 6 * 0.12, 0.02, 0.12)
    assert gain == pytest.approx(6.0, rel=1e-9)


def test_slope_gain_same_levels_fails():
    with pytest.raises(MeasureError):
        figures.slope_gain(1.0, 1.1, 0.05, 0.05)


def test_gain_error_picks_the_worst_in_both_orders():
    assert figures.gain_error_pct([(6.3, 6.0), (0.603, 0.6)]) == pytest.approx(5.0)
    assert figures.gain_error_pct([(0.603, 0.6), (6.3, 6.0)]) == pytest.approx(5.0)
    assert figures.gain_error_pct([(5.7, 6.0), (0.6, 0.6)]) == pytest.approx(5.0)


# INL

def test_inl_of_a_bow():
    # residuals d/3, -2d/3, d/3 about the fit, over an output span of 4
    d = 0.03
    inl = figures.inl_pct([-1.0, 0.0, 1.0], [-2.0 + d, 0.0, 2.0 + d])
    assert inl == pytest.approx(2 * d / 3 / 4 * 100)


def test_inl_of_a_straight_line_is_zero_and_needs_three_points():
    assert figures.inl_pct([0, 1, 2, 3], [1, 1.6, 2.2, 2.8]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        figures.inl_pct([0, 1], [0, 1])


# settling

def _exponential(step, tau=100e-9, t_step=1e-6):
    time = np.linspace(0, 5e-6, 50001)
    value = 1.3 + step * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau))
    return time, value


@pytest.mark.parametrize("step", [0.84, -0.84])
def test_settle_time_of_one_pole(step):
    time, value = _exponential(step)
    settle, measured = figures.settle_time(time, value, 1e-6, 4e-6, 5e-6)
    assert measured == pytest.approx(step, rel=1e-3)
    assert settle == pytest.approx(100e-9 * math.log(1000), rel=0.02)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 5e-6, 1001)
    ramp = 1.3 + 0.2 * time / 5e-6
    with pytest.raises(MeasureError):
        figures.settle_time(time, ramp, 1e-6, 4e-6, 5e-6)


# loop gain and phase margin

def test_closed_loop_gain_gives_the_loop_back():
    loop = np.array([1000.0, 3.0 - 4.0j, 0.5j])
    assert figures.closed_loop_gain(np.ones(3), loop / (1 + loop)) == pytest.approx(loop, rel=1e-12)
    # drive and inn swapped turn the loop gain negative at DC
    assert figures.closed_loop_gain(loop[:1] / (1 + loop[:1]), [1.0]).real < 0
    with pytest.raises(MeasureError):
        figures.closed_loop_gain([1.0, 0.5], [0.2, 0.5])


def test_phase_margin_of_two_poles():
    frequency = np.logspace(2, 9, 2801)
    s = 2j * np.pi * frequency
    loop = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 3e7)))
    margin, crossing = figures.phase_margin(frequency, loop)
    # exact: unity at f_u where |L| = 1, margin = 180 - atan(f/1e4) - atan(f/3e7)
    f_u = crossing
    assert abs(loop[np.argmin(abs(frequency - f_u))]) == pytest.approx(1, rel=0.01)
    expected = 180 - math.degrees(math.atan(f_u / 1e4) + math.atan(f_u / 3e7))
    assert margin == pytest.approx(expected, abs=0.1)
    assert 60 < margin < 80


def test_phase_margin_fails_on_a_negative_or_small_loop():
    frequency = np.logspace(2, 9, 701)
    s = 2j * np.pi * frequency
    loop = 1000 / (1 + s / (2 * np.pi * 1e4))
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, -loop)
    with pytest.raises(MeasureError):
        figures.phase_margin(frequency, loop / 2000)


# noise

def test_sampled_weight():
    interval = 2e-6
    assert figures.sampled_weight([1e3], interval)[0] == pytest.approx(2 * (math.pi * 1e3 * interval) ** 2, rel=1e-3)
    assert figures.sampled_weight([0.2499 / interval], interval)[0] == pytest.approx(1.0, abs=1e-3)
    assert figures.sampled_weight([1e6, 3e6], interval).tolist() == [1.0, 1.0]


def test_white_density_integrates_to_its_bandwidth():
    frequency = np.linspace(0, 1e6, 101)
    assert figures.integrate_density(frequency, np.full(101, 1e-7)) == pytest.approx(1e-14 * 1e6)


def test_ktc_of_the_adc_capacitor():
    assert math.sqrt(figures.ktc_mean_square(0.5e-12, 27)) == pytest.approx(91.0e-6, rel=0.01)


# reading

def test_garbled_meta_fails():
    with pytest.raises(MeasureError):
        read_meta(os.path.join(CASES, "garbled.meta"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_meta(str(tmp_path / "none.meta"))
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "none.dat"))


def test_short_row_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "short_row.dat"))


def test_unpaired_complex_table_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "unpaired.dat"), complex_values=True)


def test_failed_operating_point_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "failed_op_log.txt"), tmp_path / "run.log")
    with pytest.raises(MeasureError):
        check_operating_point(str(tmp_path))


# whole column bench on a made-up run

def _column_run(folder, swap=False, offset=0.0074):
    t0, t_rst, t_hs, t_he, t_lc, t_ls, t_le = 1e-6, 3e-6, 5e-6, 15e-6, 18e-6, 20.5e-6, 30.5e-6
    time = np.linspace(0, 31e-6, 3101)
    lanes = {"a": (0.02, 0.3), "b": (0.12, 1.2)}
    if swap:
        lanes = {"a": lanes["b"], "b": lanes["a"]}
    columns = {}
    for lane, (hcg_step, lcg_step) in lanes.items():
        col = np.full(time.size, 2.0)
        col[(time > t_rst + 0.1e-6) & (time < t_he + 0.1e-6)] -= hcg_step
        col[(time > t_he + 0.1e-6) & (time < t_lc + 0.1e-6)] -= lcg_step
        out = np.full(time.size, 1.3)
        out[(time > t_rst + 0.1e-6) & (time < t_he + 0.05e-6)] += 6.0 * hcg_step + offset
        out[(time > t_lc + 0.1e-6)] += 0.6 * lcg_step - offset
        columns[f"v(col_{lane})"] = col
        columns[f"v(out_{lane})"] = out
    columns["v(vclamp_b)"] = np.full(time.size, 1.3)
    columns["i(v.xa.vsense_col)"] = np.full(time.size, 7e-6)
    columns["i(v.xa.vsense_pix)"] = np.full(time.size, 3e-6)
    columns["i(v.xa.vsense_bias)"] = np.full(time.size, 316e-6)
    columns["i(v.xa.vsense_ref)"] = np.full(time.size, 4e-6)
    columns["v(xa.vdd_col)"] = np.full(time.size, 3.299)
    columns["v(xa.vss_col)"] = np.full(time.size, 0.0015)
    names = list(columns)
    with open(folder / "column.dat", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for k in range(time.size):
            handle.write(" ".join(f"{x:.12e}" for x in [time[k]] + [columns[n][k] for n in names]) + "\n")
    with open(folder / "column.meta", "w") as handle:
        for name, value in (("vdd", 3.3), ("t0", t0), ("t_rst", t_rst), ("t_hs", t_hs), ("t_he", t_he),
                            ("t_lc", t_lc), ("t_ls", t_ls), ("t_le", t_le), ("columns", 160)):
            handle.write(f"{name} = {value}\n")
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


@pytest.mark.parametrize("swap", [False, True])
def test_column_bench_known_answer(tmp_path, swap):
    _column_run(tmp_path, swap)
    result = {name: value for name, value, _ in benches.column_bench(str(tmp_path))}
    assert result["hcg_gain"] == pytest.approx(6.0, rel=1e-6)
    assert result["lcg_gain"] == pytest.approx(0.6, rel=1e-6)
    assert result["gain_ratio"] == pytest.approx(10.0, rel=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["power_uw"] == pytest.approx(39.6, rel=1e-6)
    assert result["column_uw"] == pytest.approx(33.0, rel=1e-6)
    assert result["bias_share_uw"] == pytest.approx(6.6, rel=1e-6)
    assert result["vdd_drop_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["vss_rise_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["hcg_droop_mv"] == pytest.approx(0.0, abs=1e-6)
    # the one-level ratio counts the offset: (6 + 0.0074 / 0.12) / (0.6 - 0.0074 / 1.2)
    high_hcg, high_lcg = (0.02, 0.3) if swap else (0.12, 1.2)
    expected = (6 + 0.0074 / high_hcg) / (0.6 - 0.0074 / high_lcg)
    assert result["one_level_ratio"] == pytest.approx(expected, rel=1e-6)


def test_cli_fails_on_an_empty_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure", "column"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_cli_prints_figures(tmp_path):
    _column_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "measure", "column", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "hcg_gain = 6" in done.stdout


# overload and stability benches on made-up runs

def _write_table(path, scale_name, scale, columns, complex_values=False):
    names = list(columns)
    with open(path, "w") as handle:
        header = [scale_name]
        for name in names:
            header += [name, name] if complex_values else [name]
        handle.write(" " + " ".join(header) + "\n")
        for k in range(scale.size):
            row = [scale[k]]
            for name in names:
                value = columns[name][k]
                row += [value.real, value.imag] if complex_values else [value]
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


@pytest.mark.parametrize("errors", [(0.7878, 0.78), (0.78, 0.7722)])
def test_overload_bench_known_answer(tmp_path, errors):
    # lanes a and c each read the full-scale LCG step; the worst of the two is 1% off lane b
    time = np.linspace(0, 20e-6, 2001)
    t_rst, t_hs, t_lc2, t_ls2 = 6e-6, 8e-6, 12e-6, 14.5e-6
    plate_a = np.where((time > 7e-6) & (time < 9e-6), 2.0, 0.5)
    plate_c = np.where((time > 3e-6) & (time < 4e-6), -0.2, 0.4)
    out_a = np.where(time > t_lc2 + 0.1e-6, 1.3 + errors[0], 1.3)
    out_c = np.where(time > t_lc2 + 0.1e-6, 1.3 + errors[1], 1.3)
    out_b = np.where(time > t_lc2 + 0.1e-6, 1.3 + 0.78, 1.3)
    col = np.where((time > t_rst + 0.1e-6) & (time < t_hs + 1e-6), 1.4, 2.1)
    _write_table(tmp_path / "overload.dat", "time", time,
                 {"v(col_a)": col, "v(out_a)": out_a, "v(col_b)": col, "v(out_b)": out_b,
                  "v(col_c)": col, "v(out_c)": out_c, "plate_a": plate_a, "plate_c": plate_c})
    (tmp_path / "overload.meta").write_text(
        f"vdd = 3.3\nt_rst = {t_rst}\nt_hs = {t_hs}\nt_lc2 = {t_lc2}\nt_ls2 = {t_ls2}\n"
        f"t_plate_start = 0\nt_plate_stop = {t_ls2}\n")
    result = {name: value for name, value, _ in benches.overload_bench(str(tmp_path))}
    assert result["plate_max_v"] == pytest.approx(2.0)
    assert result["plate_min_v"] == pytest.approx(-0.2)
    assert result["plate_margin_v"] == pytest.approx(1.3)
    assert result["lcg_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["overload_in_v"] == pytest.approx(0.7)


def test_overload_bench_without_the_bright_lane_fails(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    flat = np.full(time.size, 1.3)
    _write_table(tmp_path / "overload.dat", "time", time,
                 {"v(col_a)": flat, "v(out_a)": flat, "v(col_b)": flat, "v(out_b)": flat, "plate_a": flat})
    (tmp_path / "overload.meta").write_text(
        "vdd = 3.3\nt_rst = 6e-6\nt_hs = 8e-6\nt_lc2 = 12e-6\nt_ls2 = 14.5e-6\n"
        "t_plate_start = 0\nt_plate_stop = 14.5e-6\n")
    with pytest.raises(MeasureError):
        benches.overload_bench(str(tmp_path))


def _closed_loops(folder, loops, frequency):
    columns = {}
    for lane, loop in loops.items():
        columns[f"v(inp_{lane})"] = np.ones(frequency.size, dtype=complex)
        columns[f"v(x{lane}.inn)"] = loop / (1 + loop)
    _write_table(folder / "stability.dat", "frequency", frequency, columns, complex_values=True)


def test_stability_bench_matches_the_true_loop(tmp_path):
    frequency = np.logspace(2, 9, 561)
    s = 2j * np.pi * frequency
    loops = {lane: 3000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second)))
             for lane, second in (("amp", 2e7), ("rst", 8e6))}
    truth = {lane: figures.phase_margin(frequency, loop)[0] for lane, loop in loops.items()}
    _closed_loops(tmp_path, loops, frequency)
    result = {name: value for name, value, _ in benches.stability_bench(str(tmp_path))}
    assert result["pm_amplify_deg"] == pytest.approx(truth["amp"], abs=0.01)
    assert result["pm_reset_deg"] == pytest.approx(truth["rst"], abs=0.01)
    assert truth["amp"] != pytest.approx(truth["rst"], abs=5.0)


def test_stability_bench_without_a_lane_fails(tmp_path):
    frequency = np.logspace(2, 9, 281)
    _closed_loops(tmp_path, {"amp": 100.0 / (1 + 1j * frequency / 1e4)}, frequency)
    with pytest.raises(MeasureError):
        benches.stability_bench(str(tmp_path))


# linear range

def test_linear_range_stops_at_the_first_bent_level():
    # gain 6 up to 0.15 V, then a level 2% short: INL over the levels exceeds 0.5% of the span
    inputs = [0.0, 0.05, 0.10, 0.15, 0.20]
    outputs = [1.3 + 6 * x for x in inputs[:4]] + [1.3 + 6 * 0.20 * 0.98]
    found, stop, reason = figures.linear_range(inputs, outputs)
    assert (found, stop, reason) == (pytest.approx(0.15), pytest.approx(0.20), "inl")


def test_linear_range_stops_at_a_rail():
    # the output clips at 2.2 V; the step into the clip has gain 0 against 6
    inputs = [0.0, 0.05, 0.10, 0.15, 0.20]
    outputs = [min(1.3 + 6 * x, 2.2) for x in inputs]
    found, stop, reason = figures.linear_range(inputs, outputs)
    assert (found, stop, reason) == (pytest.approx(0.15), pytest.approx(0.20), "rail")


def test_linear_range_stops_where_the_input_no_longer_moves():
    inputs = [0.0, 0.5, 1.0, 1.5, 1.86, 1.86]
    outputs = [1.3 + 0.6 * x for x in inputs]
    found, stop, reason = figures.linear_range(inputs, outputs)
    assert (found, stop, reason) == (pytest.approx(1.86), pytest.approx(1.86), "rail")


def test_linear_range_stops_where_the_sink_current_falls():
    # a straight LCG line, the sink 1% low at the fourth level and 3% low at the fifth
    inputs = [0.0, 0.4, 0.8, 1.2, 1.6, 1.8]
    outputs = [1.3 + 0.6 * x for x in inputs]
    sink = [3.1e-6, 3.1e-6, 3.09e-6, 3.069e-6, 3.007e-6, 2.9e-6]
    found, stop, reason = figures.linear_range(inputs, outputs, sink=sink)
    assert (found, stop, reason) == (pytest.approx(1.2), pytest.approx(1.6), "sink")
    # in reverse order every current is above the first, so the sweep runs to its end
    found, stop, reason = figures.linear_range(inputs, outputs, sink=sink[::-1])
    assert (found, stop, reason) == (pytest.approx(1.8), pytest.approx(1.8), "end")
    with pytest.raises(MeasureError):
        figures.linear_range(inputs, outputs, sink=sink[:-1])
    with pytest.raises(MeasureError):
        figures.linear_range(inputs, outputs, sink=[0.0] * 6)


def test_linear_range_to_the_end_and_a_small_bow():
    # a bow of 0.2% of the span passes, and the range is the whole sweep
    inputs = np.linspace(0, 0.3, 7)
    outputs = 1.3 + 6 * inputs + 0.002 * 1.8 * np.sin(np.pi * inputs / 0.3)
    found, stop, reason = figures.linear_range(inputs, outputs)
    assert (found, stop, reason) == (pytest.approx(0.3), pytest.approx(0.3), "end")


def test_linear_range_fails_on_garbled_levels():
    with pytest.raises(MeasureError):
        figures.linear_range([0.0, 0.1], [1.3, 1.9])
    with pytest.raises(MeasureError):
        figures.linear_range([0.0, 0.1, 0.1, 0.2], [1.3, 1.9, 1.9, 2.5])
    with pytest.raises(MeasureError):
        figures.linear_range([0.0, 0.1, 0.2, 0.3], [1.3, 1.2, 1.1, 1.0])


# linearity benches on made-up runs

def _linearity_run(folder, bench, steps, gain, clip, sinks=None, span_lanes=7):
    """Lanes with column steps `steps` and out = vclamp + gain x step, clipped at `clip`."""
    hcg = bench == "hcg_linearity"
    t_first, t_second = (3e-6, 5e-6) if hcg else (3e-6, 5.5e-6)
    time = np.linspace(0, 6e-6, 601)
    for lane, step in enumerate(steps):
        moved = time > t_first + 0.1e-6
        if hcg:
            col = np.where(moved, 2.0 - step, 2.0)
        else:
            col = np.where(moved, 2.0, 2.0 - step)
        out = np.where(moved, min(1.3 + gain * step, clip), 1.3)
        columns = {"v(col_0)": col, "v(out_0)": out}
        if sinks is not None:
            columns["i(v.x0.vsense_pix)"] = np.full(time.size, sinks[lane])
        _write_table(folder / f"{bench}_{lane}.dat", "time", time, columns)
    names = ("t_rst", "t_hs") if hcg else ("t_lc", "t_ls")
    (folder / f"{bench}.meta").write_text(
        f"lanes = {len(steps)}\nspan_lanes = {span_lanes}\n{names[0]} = {t_first}\n{names[1]} = {t_second}\n")


HCG_STEPS = [0.0, 0.024, 0.048, 0.072, 0.096, 0.12, 0.145, 0.157, 0.169, 0.181, 0.193, 0.218, 0.242, 0.483]


def test_hcg_linearity_bench_known_answer(tmp_path):
    # out clips at 2.3 V, so the last level below the clip is 0.157 V (out 2.242 V)
    _linearity_run(tmp_path, "hcg_linearity", HCG_STEPS, 6.0, 2.3)
    result = {name: value for name, value, _ in benches.hcg_linearity_bench(str(tmp_path))}
    assert result["range_v"] == pytest.approx(0.157)
    assert result["range_stop_v"] == pytest.approx(0.169)
    assert result["span_v"] == pytest.approx(0.145)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_hcg_linearity_bench_without_span_lanes_fails(tmp_path):
    _linearity_run(tmp_path, "hcg_linearity", HCG_STEPS, 6.0, 2.3)
    meta = (tmp_path / "hcg_linearity.meta").read_text().replace("span_lanes = 7\n", "")
    (tmp_path / "hcg_linearity.meta").write_text(meta)
    with pytest.raises(MeasureError):
        benches.hcg_linearity_bench(str(tmp_path))


def test_linearity_bench_with_a_level_missing_fails(tmp_path):
    _linearity_run(tmp_path, "hcg_linearity", HCG_STEPS, 6.0, 2.3)
    (tmp_path / "hcg_linearity_9.dat").unlink()
    with pytest.raises(MeasureError):
        benches.hcg_linearity_bench(str(tmp_path))


def test_lcg_linearity_bench_takes_the_sink_at_the_span_bottom(tmp_path):
    # the span's bottom lane draws 2.95 uA against 3.0 uA at the top; lanes past the span draw
    # less, and must not be taken for the bottom of the span, but they end the range
    steps = [0.0, 0.22, 0.44, 0.66, 0.88, 1.1, 1.32, 1.43, 1.54, 1.65, 1.76, 1.86, 1.86, 1.86]
    sinks = [3.0e-6] * 6 + [2.95e-6] + [1.0e-6] * 7
    _linearity_run(tmp_path, "lcg_linearity", steps, 0.6, 3.0, sinks)
    result = {name: value for name, value, _ in benches.lcg_linearity_bench(str(tmp_path))}
    assert result["sink_bottom_ua"] == pytest.approx(2.95)
    assert result["sink_change_pct"] == pytest.approx(-5.0 / 3.0)
    assert result["col_bottom_v"] == pytest.approx(2.0 - 1.32)
    assert result["range_v"] == pytest.approx(1.32)
    assert result["range_stop_v"] == pytest.approx(1.43)
    assert result["span_v"] == pytest.approx(1.32)


@pytest.mark.parametrize("steps, ends", [
    ([0.0, 0.66, 1.32, 1.9], (2, 0)),
    ([1.32, 0.66, 0.0, 1.9], (0, 2)),
])
def test_span_ends_in_both_orders(steps, ends):
    assert benches.span_ends(steps, 3) == ends


# settling and offset benches on made-up runs

@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_settle_bench_known_answer(tmp_path, tau):
    t_step = 3.05e-6
    time = np.linspace(0, 6.2e-6, 6201)
    out = 1.3 + 0.85 * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau))
    col = np.where(time > t_step, 1.86, 2.0)
    _write_table(tmp_path / "settle.dat", "time", time, {"v(col_0)": col, "v(out_0)": out})
    (tmp_path / "settle.meta").write_text(
        f"t_step = {t_step}\nt_final_start = {t_step + 2.5e-6}\nt_final_stop = {t_step + 3e-6}\n")
    result = {name: value for name, value, _ in benches.settle_bench(str(tmp_path))}
    assert result["settle_us"] == pytest.approx(tau * math.log(1000) * 1e6, rel=0.02)
    assert result["step_v"] == pytest.approx(0.85, rel=1e-3)


@pytest.mark.parametrize("offset", [0.0021, -0.0034])
def test_offset_bench_known_answer(tmp_path, offset):
    time = np.linspace(0, 5.1e-6, 511)
    _write_table(tmp_path / "offset.dat", "time", time,
                 {"v(out_0)": np.full(time.size, 1.3 + offset), "v(vclamp_0)": np.full(time.size, 1.3)})
    (tmp_path / "offset.meta").write_text("t_hs = 5e-6\n")
    result = {name: value for name, value, _ in benches.offset_bench(str(tmp_path))}
    assert result["hcg_offset_mv"] == pytest.approx(offset * 1e3)


def test_offset_bench_without_its_sample_instant_fails(tmp_path):
    time = np.linspace(0, 5.1e-6, 511)
    _write_table(tmp_path / "offset.dat", "time", time,
                 {"v(out_0)": np.full(time.size, 1.3), "v(vclamp_0)": np.full(time.size, 1.3)})
    (tmp_path / "offset.meta").write_text("t_rst = 3e-6\n")
    with pytest.raises(MeasureError):
        benches.offset_bench(str(tmp_path))


# headroom bench on made-up operating points

def _headroom_meta(worst_lane=2, worst_device="M6"):
    """Node voltages with every OTA device 0.20 V above its Vdsat except one, which has 0.05 V."""
    vdd = 3.0
    vdsat = {"M1": 0.12, "M2": 0.12, "M3": 0.14, "M4": 0.14, "M5": 0.17, "M6": 0.17,
             "M7": 0.31, "M8": 0.31, "M9": 0.18}
    lines = [f"vdd = {vdd}", "levels = 3"]
    for lane, out in enumerate((1.30, 2.14, 2.20)):
        nets = {"out": out, "tail": 0.18 + 0.20}
        # walk down from vdd for the PMOS side and up from vss for the NMOS side
        nets["p1"] = vdd - 0.31 - 0.20
        nets["p2"] = out + 0.17 + 0.20
        nets["x"] = nets["p1"] - 0.17 - 0.20
        nets["d1"] = nets["tail"] + 0.12 + 0.20
        nets["d2"] = nets["tail"] + 0.12 + 0.20
        margins = {name: 0.20 for name in vdsat}
        margins["M8"] = vdd - nets["p2"] - vdsat["M8"]
        margins["M4"] = out - nets["d2"] - vdsat["M4"]
        margins["M3"] = nets["x"] - nets["d1"] - vdsat["M3"]
        for net, level in nets.items():
            lines.append(f"{net}_{lane} = {level}")
        lines.append(f"supply_{lane} = 5e-06")
        for name, saturation in vdsat.items():
            if lane == worst_lane and name == worst_device:
                saturation += margins[name] - 0.05
            lines.append(f"vdsat_{name.lower()}_{lane} = {saturation}")
            current = 5e-06 if name == "M9" else 2.5e-06
            lines.append(f"ids_{name.lower()}_{lane} = {-current if name in ('M5', 'M6', 'M7', 'M8') else current}")
    lines.append("sink_levels = 3")
    for lane, (col, tail, current) in enumerate(((1.70, 0.213, 3.025e-06), (0.35, 0.208, 3.019e-06),
                                                 (0.25, 0.196, 3.004e-06))):
        lines += [f"col_{lane} = {col}", f"sink_tail_{lane} = {tail}", f"sink_{lane} = {current}",
                  f"vdsat_s1_{lane} = 0.18", f"ids_s1_{lane} = {current}"]
    return "\n".join(lines) + "\n"


def _headroom(folder, text):
    (folder / "headroom.meta").write_text(text)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    return {name: value for name, value, _ in benches.headroom_bench(str(folder))}


@pytest.mark.parametrize("lane, device, out", [(2, "M6", 2.20), (0, "M2", 1.30), (1, "M8", 2.14)])
def test_headroom_picks_the_smallest_margin(tmp_path, lane, device, out):
    result = _headroom(tmp_path, _headroom_meta(lane, device))
    assert result["ota_margin_v"] == pytest.approx(0.05, abs=1e-9)
    assert result["ota_margin_device"] == int(device[1:])
    assert result["ota_margin_out_v"] == pytest.approx(out)
    assert result[f"{device.lower()}_margin_v"] == pytest.approx(0.05, abs=1e-9)


def test_headroom_sink_margin_and_current_change(tmp_path):
    result = _headroom(tmp_path, _headroom_meta())
    assert result["sink_margin_v"] == pytest.approx(0.028, abs=1e-9)
    assert result["sink_change_pct"] == pytest.approx((3.019 / 3.025 - 1) * 100, rel=1e-9)
    assert result["sink_compliance_margin_v"] == pytest.approx(0.016, abs=1e-9)
    assert result["sink_compliance_change_pct"] == pytest.approx((3.004 / 3.025 - 1) * 100, rel=1e-9)


def test_headroom_fails_on_a_replica_of_another_size(tmp_path):
    text = _headroom_meta().replace("ids_m9_1 = 5e-06", "ids_m9_1 = 2.5e-06")
    with pytest.raises(MeasureError, match="replica"):
        _headroom(tmp_path, text)


def test_headroom_fails_on_a_missing_net(tmp_path):
    with open(os.path.join(CASES, "headroom_missing_net.meta")) as handle:
        text = handle.read()
    with pytest.raises(MeasureError, match="p2_1"):
        _headroom(tmp_path, text)


def test_headroom_fails_on_column_levels_out_of_order(tmp_path):
    text = _headroom_meta().replace("col_1 = 0.35", "col_1 = 1.9")
    with pytest.raises(MeasureError):
        _headroom(tmp_path, text)
