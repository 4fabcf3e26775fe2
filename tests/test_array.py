"""Tests of the array benches' figures: streaking, line settling and wake time."""

import numpy as np
import pytest

from measure import array
from measure.data import MeasureError


def _table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for k in range(time.size):
            handle.write(" ".join(f"{x:.12e}" for x in [time[k]] + [columns[n][k] for n in columns]) + "\n")


def _streak_run(folder, hcg_shift=30e-6, lcg_shift=-3e-6, bright_hcg=0.84, bright_lcg=0.78):
    time = np.linspace(0, 31e-6, 3101)
    meta = {"t_rst": 3e-6, "t_hs": 5e-6, "t_he": 15e-6, "t_lc": 18e-6, "t_ls": 20.5e-6, "copies": 158}
    (folder / "streak.meta").write_text("".join(f"{k} = {v}\n" for k, v in meta.items()))
    col = np.full(time.size, 2.0)
    col[(time > 3.1e-6) & (time < 15.1e-6)] -= 0.14
    col[(time > 15.1e-6) & (time < 18.1e-6)] -= 1.4
    # the bright column's out: its HCG read until the clamp, then its LCG read after the release
    clamp = np.full(time.size, 1.3)
    bright_out = clamp.copy()
    bright_out[(time > 3.1e-6) & (time < 15e-6)] += bright_hcg
    bright_out[time > 18.1e-6] += bright_lcg
    for name, shift_h, shift_l in (("bright", hcg_shift, lcg_shift), ("dark", 0.0, 0.0)):
        out = np.full(time.size, 1.3)
        out[(time > 3.1e-6) & (time < 15e-6)] += shift_h
        out[time > 18.1e-6] += shift_l
        columns = {"v(out_dark)": out, "v(col_bright)": col, "v(out_bright)": bright_out}
        for line, signal in array.STREAK_SIGNALS:
            level = np.full(time.size, 1.3 if line == "vclamp" else 1.0)
            kick = (time >= 3e-6) & (time < 5e-6)
            level[kick] += 5e-3 * np.exp(-(time[kick] - 3e-6) / 20e-9)
            columns[signal] = level
        _table(folder / f"streak_{name}.dat", time, columns)


def test_streak_known_answer(tmp_path):
    _streak_run(tmp_path)
    result = {name: value for name, value, _ in array.streak_bench(str(tmp_path))}
    assert result["streak_hcg_uv"] == pytest.approx(5.0, rel=1e-6)
    assert result["streak_lcg_uv"] == pytest.approx(-5.0, rel=1e-6)
    # 5 mV decaying with 20 ns reaches 1% (50 uV) after 20 ns ln(100), on a 10 ns grid
    assert result["settle_vcs_us"] == pytest.approx(0.02 * np.log(100), abs=0.011)
    assert result["peak_vcs_mv"] == pytest.approx(5.0, rel=0.01)
    assert result["bright_hcg_out_v"] == pytest.approx(2.14, rel=1e-6)
    assert result["bright_lcg_out_v"] == pytest.approx(2.08, rel=1e-6)
    assert result["bright_hcg_read_v"] == pytest.approx(0.84, rel=1e-6)
    assert result["bright_lcg_read_v"] == pytest.approx(0.78, rel=1e-6)


@pytest.mark.parametrize("bright_hcg, bright_lcg", [(0.008, 0.78), (0.84, 0.008), (0.42, 0.78), (0.84, 1.56)])
def test_streak_refuses_a_bright_column_off_full_scale(tmp_path, bright_hcg, bright_lcg):
    # a bright column on a floating vclamp reads about 0.008 V; half or twice full scale is refused too
    _streak_run(tmp_path, bright_hcg=bright_hcg, bright_lcg=bright_lcg)
    with pytest.raises(MeasureError, match="bright column"):
        array.streak_bench(str(tmp_path))


def test_streak_reads_the_modes_in_their_own_order(tmp_path):
    # unequal reads, each within its own band, and the same reads swapped between the modes
    _streak_run(tmp_path, bright_hcg=0.80, bright_lcg=0.76)
    result = {name: value for name, value, _ in array.streak_bench(str(tmp_path))}
    assert result["bright_hcg_read_v"] == pytest.approx(0.80, rel=1e-6)
    assert result["bright_lcg_read_v"] == pytest.approx(0.76, rel=1e-6)
    _streak_run(tmp_path, bright_hcg=0.76, bright_lcg=0.80)
    result = {name: value for name, value, _ in array.streak_bench(str(tmp_path))}
    assert result["bright_hcg_read_v"] == pytest.approx(0.76, rel=1e-6)
    assert result["bright_lcg_read_v"] == pytest.approx(0.80, rel=1e-6)


def test_streak_without_a_bright_row_fails(tmp_path):
    _streak_run(tmp_path)
    (tmp_path / "streak_bright.dat").write_text((tmp_path / "streak_dark.dat").read_text().replace("1.860000000000e+00", "2.0"))
    with pytest.raises(MeasureError):
        array.streak_bench(str(tmp_path))


def test_streak_missing_and_garbled_input_fails(tmp_path):
    _streak_run(tmp_path)
    (tmp_path / "streak_dark.dat").unlink()
    with pytest.raises(MeasureError):
        array.streak_bench(str(tmp_path))
    _streak_run(tmp_path)
    (tmp_path / "streak.meta").write_text("t_rst = three\n")
    with pytest.raises(MeasureError):
        array.streak_bench(str(tmp_path))


def _wake_run(folder, sink_tau=30e-6, vbs_tau=10e-6):
    time = np.linspace(0, 317e-6, 3171)
    (folder / "wake.meta").write_text("t_ramp = 1e-06\nt_wake = 3e-04\nt_early = 2e-05\n")
    columns = {"v(out)": 1.3 + 50.0 * time}
    for line in array.LINES:
        tau = vbs_tau if line == "vbs" else 1e-6
        columns[f"v(xa.{line})"] = 1.0 - np.exp(-time / tau)
    columns["i(v.xa.vsense_pix)"] = 3e-6 * (1.0 - np.exp(-time / sink_tau))
    columns["i(v.xa.vsense_col)"] = 5e-6 * (1.0 - np.exp(-time / 1e-6))
    columns["v(col)"] = 2.0 - 0.5 * np.exp(-time / 20e-6)
    # the read disturbs the currents after the stated wake time
    columns["i(v.xa.vsense_pix)"][time > 302e-6] *= 2.0
    _table(folder / "wake_first.dat", time, columns)
    read_time = np.linspace(0, 36e-6, 3601)
    _table(folder / "wake_early.dat", read_time, {"v(out)": 1.3 + 100.0 * read_time, "v(col)": 2.0 - 25.0 * read_time})
    _table(folder / "wake_steady.dat", read_time, {"v(out)": 1.3 - 0.5 * read_time})


@pytest.mark.parametrize("sink_tau, vbs_tau, slowest", [(30e-6, 10e-6, 30e-6), (10e-6, 30e-6, 30e-6)])
def test_wake_picks_the_slowest_in_both_orders(tmp_path, sink_tau, vbs_tau, slowest):
    _wake_run(tmp_path, sink_tau, vbs_tau)
    result = {name: value for name, value, _ in array.wake_bench(str(tmp_path))}
    # within 1% after tau ln(100), less the 1 us ramp, on a 0.1 us grid
    assert result["wake_us"] == pytest.approx(slowest * np.log(100) * 1e6 - 1.0, abs=0.11)
    assert result["early_read_drift_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["steady_read_drift_mv"] == pytest.approx(-0.005, rel=1e-6)
    # 50 V/s across the 10 us window
    assert result["wake_read_drift_mv"] == pytest.approx(0.5, rel=1e-6)
    assert result["wake_read_error_mv"] == pytest.approx(0.505, rel=1e-6)
    # col within 1 mV once 0.5 V exp(-t / 20 us) falls under it, less the ramp, on a 0.1 us grid
    assert result["wake_col_us"] == pytest.approx(20 * np.log(500) - 1.0, abs=0.11)
    assert result["early_col_drift_mv"] == pytest.approx(-0.25, rel=1e-6)
    assert result["early_drift_over_col"] == pytest.approx(-4.0, rel=1e-6)


def test_wake_refuses_an_early_read_whose_column_stands_still(tmp_path):
    _wake_run(tmp_path)
    read_time = np.linspace(0, 36e-6, 3601)
    _table(tmp_path / "wake_early.dat", read_time, {"v(out)": 1.3 + 100.0 * read_time, "v(col)": np.full(read_time.size, 2.0)})
    with pytest.raises(MeasureError):
        array.wake_bench(str(tmp_path))


def test_wake_never_settled_and_missing_input_fail(tmp_path):
    _wake_run(tmp_path, sink_tau=1e-3)
    with pytest.raises(MeasureError):
        array.wake_bench(str(tmp_path))
    for name in ("wake_first.dat", "wake_early.dat", "wake_steady.dat", "wake.meta"):
        _wake_run(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(MeasureError):
            array.wake_bench(str(tmp_path))
