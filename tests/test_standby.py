"""Tests of the standby bench's figures: standby current, held-node droop and the wake."""

import numpy as np
import pytest

from measure import standby
from measure.data import MeasureError

VDD = 3.3
T_OFF, T_DROOP, T_DROOP_END, T_EN = 0.5e-6, 2.5e-6, 3.5e-6, 4.5e-6
T_RST, T_HS, T_HE = 26.5e-6, 28.5e-6, 38.5e-6
HELD_F = 64e-12
LEAK = 50e-15
ACTIVE_V = 0.74


def _table(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for k in range(time.size):
            handle.write(" ".join(f"{x:.12e}" for x in [time[k]] + [columns[n][k] for n in columns]) + "\n")


def _meta(folder, **change):
    meta = {"vdd": VDD, "t_off": T_OFF, "t_droop": T_DROOP, "t_droop_end": T_DROOP_END, "t_en": T_EN,
            "t_wake": 20e-6, "t_rst": T_RST, "t_hs": T_HS, "t_he": T_HE, "t_long": 2.0, "iref": 1e-6,
            "columns": 160, "active_v": ACTIVE_V, "leak_a": LEAK, "held_f": HELD_F, "q_droop": LEAK * 2.0,
            "specimen_vdd_a": 20e-12, "specimen_ibias_a": 50e-15}
    meta.update(change)
    (folder / "standby.meta").write_text("".join(f"{k} = {v}\n" for k, v in meta.items()))


def _lanes(time, awake, sink_tau=1e-6, drift=0.0, gain=6.0, droop=LEAK * 2.0 / HELD_F):
    """Waveforms of both lanes; awake holds every line at its level, otherwise the lanes sleep
    between T_OFF and T_EN and come back with sink_tau."""
    asleep = (time > T_OFF) & (time < T_EN)
    after = np.clip(time - T_EN, 0.0, None)
    recovery = np.where(time >= T_EN, 1.0 - np.exp(-after / sink_tau), 0.0)
    level = np.ones(time.size) if awake else np.where(asleep, 0.0, recovery)
    columns = {}
    for line, value in zip(standby.LINES, (0.72, 1.73, 1.90, 0.74, 1.01)):
        columns[f"v(xa.{line})"] = np.full(time.size, value) if awake else (
            np.where(asleep, VDD if line == "vcp" else 0.0, value))
    for lane in "ab":
        columns[f"i(v.x{lane}.vsense_pix)"] = 4e-6 * level + 1e-12
        columns[f"i(v.x{lane}.vsense_col)"] = 5e-6 * np.where(asleep & (not awake), 0.0, 1.0) + 1e-12
    # dark lane a, signal lane b: the column steps at the read's signal phase
    step = 0.12
    col_a = np.full(time.size, 2.1)
    col_b = np.where(time > T_RST + 0.1e-6, 2.1 - step, 2.1)
    out_a = np.full(time.size, 1.3)
    read = time > T_RST + 0.5e-6
    out_a[read] += drift * (time[read] - T_RST - 0.5e-6) / (T_HE - T_RST - 0.5e-6)
    out_b = out_a + np.where(time > T_RST + 0.1e-6, gain * step, 0.0)
    columns.update({"v(out_a)": out_a, "v(out_b)": out_b, "v(col_a)": col_a, "v(col_b)": col_b})
    held = np.full(time.size, ACTIVE_V)
    if not awake:
        ramp = np.clip((time - T_DROOP) / (T_DROOP_END - T_DROOP), 0.0, 1.0)
        held = ACTIVE_V - droop * ramp
        held = np.where(time >= T_EN, ACTIVE_V - droop * np.exp(-after / sink_tau), held)
    columns["v(xa.vbs_end)"] = held
    return columns


def _run(folder, sink_tau=1e-6, drift=0.0, gain=6.0, steady_gain=6.0, block=2e-9, strip=5e-12, reference=0.0,
         node_low=0.0, node_high=2.4, droop=LEAK * 2.0 / HELD_F, **meta):
    _meta(folder, **meta)
    time = np.linspace(0, 39e-6, 3901)
    steady = _lanes(time, True, gain=steady_gain)
    wake = _lanes(time, False, sink_tau, drift, gain, droop)
    _table(folder / "standby_steady.dat", time, steady)
    _table(folder / "standby_wake.dat", time, wake)
    asleep = (time > T_OFF) & (time < T_EN)
    currents = {}
    for lane in "ab":
        currents[f"i(v.x{lane}.vsense_bias)"] = np.where(asleep, block, 108e-6)
        currents[f"i(v.x{lane}.vsense_ref)"] = np.where(asleep, 1e-6 + reference, 2e-6)
        currents[f"i(v.x{lane}.vsense_col)"] = np.where(asleep, strip, 5e-6)
        currents[f"i(v.x{lane}.vsense_pix)"] = np.where(asleep, 0.0 if lane == "b" else 5e-9, 4e-6)
    currents["v(en_a)"] = np.where(asleep, 0.0, VDD)
    _table(folder / "standby_current.dat", time, currents)
    nodes = {f"v(node_{k})": np.full(time.size, 1.3) for k in range(3)}
    nodes["v(node_low)"] = np.where(asleep, node_low, 0.5)
    nodes["v(node_high)"] = np.where(asleep, node_high, 2.0)
    _table(folder / "standby_nodes.dat", time, nodes)


def _figures(folder):
    return {name: value for name, value, _ in standby.standby_bench(str(folder))}


def test_known_answer(tmp_path):
    _run(tmp_path, sink_tau=1e-6, drift=0.04e-3, gain=6.06, block=2e-9, strip=5e-12, reference=0.3e-9)
    result = _figures(tmp_path)
    # the specimen's block 20 pA and reference 50 fA, 160 columns of 5 pA; the lane's block 2 nA
    assert result["standby_ua"] == pytest.approx((20e-12 + 50e-15 + 160 * 5e-12) * 1e6, rel=1e-3)
    assert result["standby_ibias_na"] == pytest.approx(0.05e-3, rel=1e-3)
    assert result["standby_block_transient_na"] == pytest.approx(2.0, rel=1e-3)
    assert result["standby_reference_transient_na"] == pytest.approx(0.3, rel=1e-3)
    # a sink rising as 1 - exp(-t / 1 us) is within 1% after ln(100) us, on a 10 ns grid
    assert result["wake_us"] == pytest.approx(np.log(100), abs=0.011)
    assert result["wake_read_drift_mv"] == pytest.approx(0.04, rel=1e-3)
    assert result["wake_gain_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["held_droop_mv"] == pytest.approx(LEAK * 2 / HELD_F * 1e3, rel=1e-6)
    assert result["standby_rail_margin_v"] == pytest.approx(0.0, abs=1e-12)


def test_sign_of_drift_and_gain(tmp_path):
    _run(tmp_path, drift=-0.2e-3, gain=5.94)
    result = _figures(tmp_path)
    assert result["wake_read_drift_mv"] == pytest.approx(-0.2, rel=1e-3)
    assert result["wake_gain_error_pct"] == pytest.approx(-1.0, rel=1e-3)


def test_rail_margin_takes_the_worse_rail_in_both_orders(tmp_path):
    _run(tmp_path, node_low=-0.2, node_high=VDD + 0.1)
    assert _figures(tmp_path)["standby_rail_margin_v"] == pytest.approx(-0.2, rel=1e-6)
    _run(tmp_path, node_low=-0.1, node_high=VDD + 0.2)
    assert _figures(tmp_path)["standby_rail_margin_v"] == pytest.approx(-0.2, rel=1e-6)
    _run(tmp_path, node_low=0.3, node_high=VDD - 0.5)
    assert _figures(tmp_path)["standby_rail_margin_v"] == pytest.approx(0.3, rel=1e-6)


def test_slowest_signal_sets_the_wake(tmp_path):
    _run(tmp_path, sink_tau=2e-6)
    assert _figures(tmp_path)["wake_us"] == pytest.approx(2 * np.log(100), abs=0.011)


def test_wake_unfinished_at_the_read_is_a_lower_bound(tmp_path):
    _run(tmp_path, sink_tau=20e-6)
    assert _figures(tmp_path)["wake_us"] == pytest.approx((T_RST - T_EN) * 1e6, abs=0.011)


def test_droop_not_applied_fails(tmp_path):
    _run(tmp_path, droop=0.0)
    with pytest.raises(MeasureError, match="drooped"):
        _figures(tmp_path)


def test_droop_not_from_the_leakage_fails(tmp_path):
    _run(tmp_path, q_droop=LEAK * 1.0)
    with pytest.raises(MeasureError, match="leakage"):
        _figures(tmp_path)


def test_droop_clipped_at_full_discharge(tmp_path):
    full = HELD_F * ACTIVE_V
    _run(tmp_path, t_long=1e6, q_droop=full, droop=ACTIVE_V)
    assert _figures(tmp_path)["held_droop_mv"] == pytest.approx(ACTIVE_V * 1e3, rel=1e-6)


def test_lanes_that_never_sleep_fail(tmp_path):
    _run(tmp_path)
    awake = _lanes(np.linspace(0, 39e-6, 3901), True)
    text = (tmp_path / "standby_wake.dat").read_text()
    _table(tmp_path / "standby_wake.dat", np.linspace(0, 39e-6, 3901), awake)
    with pytest.raises(MeasureError):
        _figures(tmp_path)
    (tmp_path / "standby_wake.dat").write_text(text)
    _figures(tmp_path)


def test_missing_and_garbled_input_fails(tmp_path):
    _run(tmp_path)
    (tmp_path / "standby_nodes.dat").unlink()
    with pytest.raises(MeasureError):
        _figures(tmp_path)
    _run(tmp_path)
    (tmp_path / "standby.meta").write_text("t_en = soon\n")
    with pytest.raises(MeasureError):
        _figures(tmp_path)
    _run(tmp_path)
    (tmp_path / "standby.meta").write_text((tmp_path / "standby.meta").read_text().replace("held_f", "held"))
    with pytest.raises(MeasureError):
        _figures(tmp_path)
