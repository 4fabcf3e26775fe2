"""Figures of the standby bench: the array's standby current, the held node's droop and the wake."""

import os

import numpy as np

from .data import MeasureError, column, mean_over, need, read_meta, read_table, value_at

LINES = ("vbt", "vcn", "vcp", "vbs", "vcs")
WAKE_SIGNALS = [f"v(xa.{line})" for line in LINES] + [
    "i(v.xa.vsense_pix)", "i(v.xa.vsense_col)", "i(v.xb.vsense_pix)", "i(v.xb.vsense_col)",
]
WAKE_BAND = 0.01
CURRENT_WINDOW = 0.5e-6
CURRENT_GUARD = 50e-9
DRIFT_DELAY = 0.5e-6
OFF_LEVEL = 0.05
DROOP_TOLERANCE = 0.1
DROOP_FLOOR = 50e-6
MIN_SIGNAL_STEP = 0.05


def wake_time(time, signal, reference_time, reference, start, stop, band=WAKE_BAND):
    """Time after start until a waveform stays within band (relative) of its steady-state run.

    The steady run is interpolated onto the wake run's points between start and stop. A waveform
    still outside its band at stop gives stop - start, which is then only a lower bound.
    """
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("no points between en rising and the first read")
    steady = np.interp(time[window], reference_time, reference)
    if np.any(steady == 0):
        raise MeasureError("a steady-state waveform passes zero, so it has no relative band")
    outside = np.nonzero(np.abs(signal[window] / steady - 1.0) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= np.count_nonzero(window):
        return stop - start
    return float(time[window][outside[-1] + 1] - start)


def read_drift(time, out, t_rst, t_he):
    """Change of out across the HCG conversion window, from DRIFT_DELAY after ph_rst falls."""
    return value_at(time, out, t_he) - value_at(time, out, t_rst + DRIFT_DELAY)


def hcg_gain(time, waves, t_rst, t_hs):
    """HCG gain between the dark lane a and the signal lane b: out against the column step."""
    def step(lane):
        col = column(waves, f"v(col_{lane})")
        return value_at(time, col, t_rst) - value_at(time, col, t_hs)
    signal = step("b") - step("a")
    if signal < MIN_SIGNAL_STEP:
        raise MeasureError(f"the signal lane steps the column by {signal * 1e3:.3g} mV more than the dark lane")
    out = value_at(time, column(waves, "v(out_b)"), t_hs) - value_at(time, column(waves, "v(out_a)"), t_hs)
    return out / signal


def array_current(meta, time, currents, lane, start, stop):
    """The block's vdd current, its reference input and the columns' leakage of one lane (A)."""
    iref, columns = need(meta, "iref", "columns")
    block = mean_over(time, column(currents, f"i(v.x{lane}.vsense_bias)"), start, stop)
    reference = mean_over(time, column(currents, f"i(v.x{lane}.vsense_ref)"), start, stop) - iref
    strip = (mean_over(time, column(currents, f"i(v.x{lane}.vsense_col)"), start, stop)
             + mean_over(time, column(currents, f"i(v.x{lane}.vsense_pix)"), start, stop))
    return block, reference, strip * columns


def check_standby(meta, time, waves, currents):
    """Refuse a run whose lanes never went to standby, or whose held node missed its droop."""
    vdd, t_off, t_en, t_droop, t_droop_end = need(meta, "vdd", "t_off", "t_en", "t_droop", "t_droop_end")
    inside = (time > t_off + 0.5 * (t_droop - t_off)) & (time < t_en)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no points in standby")
    if np.max(column(currents, "v(en_a)")[inside]) > OFF_LEVEL * vdd:
        raise MeasureError("en is not low through standby")
    if value_at(time, column(currents, "v(en_a)"), time[-1]) < (1 - OFF_LEVEL) * vdd:
        raise MeasureError("en is not high again at the end of the run")
    for line in ("vbt", "vcn", "vcs"):
        if np.max(column(waves, f"v(xa.{line})")[inside]) > OFF_LEVEL:
            raise MeasureError(f"{line} does not reach vss in standby")
    if np.min(column(waves, "v(xa.vcp)")[inside]) < (1 - OFF_LEVEL) * vdd:
        raise MeasureError("vcp does not reach vdd in standby")

    q_droop, held_f, leak, t_long, active_v = need(meta, "q_droop", "held_f", "leak_a", "t_long", "active_v")
    if held_f <= 0:
        raise MeasureError(f"held node capacitance of {held_f:g} F")
    expected = float(np.clip(leak * t_long, -held_f * active_v, held_f * active_v))
    if abs(q_droop - expected) > 1e-3 * abs(expected) + 1e-18:
        raise MeasureError(f"the bench drew {q_droop:g} C from the held node, its leakage gives {expected:g} C")
    held = column(waves, "v(xa.vbs_end)")
    applied = value_at(time, held, t_droop) - value_at(time, held, t_droop_end + 0.1 * (t_en - t_droop_end))
    if abs(applied - q_droop / held_f) > DROOP_TOLERANCE * abs(q_droop / held_f) + DROOP_FLOOR:
        raise MeasureError(f"the held node drooped {applied * 1e3:.4g} mV in the run against "
                           f"{q_droop / held_f * 1e3:.4g} mV from its leakage")
    return applied


def standby_bench(folder):
    meta = read_meta(os.path.join(folder, "standby.meta"))
    vdd, t_off, t_en, t_wake, t_rst, t_hs, t_he = need(meta, "vdd", "t_off", "t_en", "t_wake", "t_rst", "t_hs", "t_he")
    if not t_off < t_en < t_rst < t_hs < t_he:
        raise MeasureError("standby, wake and read instants out of order")
    time_s, steady = read_table(os.path.join(folder, "standby_steady.dat"))
    time_w, wake = read_table(os.path.join(folder, "standby_wake.dat"))
    time_c, currents = read_table(os.path.join(folder, "standby_current.dat"))
    time_n, nodes = read_table(os.path.join(folder, "standby_nodes.dat"))
    if not (np.array_equal(time_w, time_c) and np.array_equal(time_w, time_n)):
        raise MeasureError("the wake run's tables do not share one time scale")
    applied = check_standby(meta, time_w, wake, currents)

    # standby current, lane b with its row deselected, lane a with it selected
    start, stop = t_en - CURRENT_GUARD - CURRENT_WINDOW, t_en - CURRENT_GUARD
    block, reference, strips = array_current(meta, time_c, currents, "b", start, stop)
    block_a, reference_a, strips_a = array_current(meta, time_c, currents, "a", start, stop)

    # wake: every line, sink and tail against the steady run until the first read
    settle = {}
    for name in WAKE_SIGNALS:
        settle[name] = wake_time(time_w, column(wake, name), time_s, column(steady, name), t_en, t_rst)
    wake_us = max(settle.values()) * 1e6

    first_drift = read_drift(time_w, column(wake, "v(out_a)"), t_rst, t_he)
    steady_drift = read_drift(time_s, column(steady, "v(out_a)"), t_rst, t_he)
    gain_wake = hcg_gain(time_w, wake, t_rst, t_hs)
    gain_steady = hcg_gain(time_s, steady, t_rst, t_hs)

    # every node of both columns through standby
    inside = (time_n > t_off) & (time_n < t_en)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no node points in standby")
    lowest = min(float(np.min(values[inside])) for values in nodes.values())
    highest = max(float(np.max(values[inside])) for values in nodes.values())

    active_v, leak, held_f, q_droop = need(meta, "active_v", "leak_a", "held_f", "q_droop")
    specimen_block, specimen_reference = need(meta, "specimen_vdd_a", "specimen_ibias_a")
    results = [
        ("standby_ua", (specimen_block + specimen_reference + strips) * 1e6,
         "the array's supply current in standby, rows deselected: the block and its reference input "
         "at their operating point, and 160 columns at the end of the simulated standby"),
        ("standby_ibias_na", specimen_reference * 1e9, "current into the reference input (ibias) in standby"),
        ("standby_block_na", specimen_block * 1e9, "the block's own vdd current in standby"),
        ("standby_columns_na", strips * 1e9, "160 columns' vdd and pixel current in standby, rows deselected"),
        ("standby_block_transient_na", block * 1e9,
         "the lane's block at the end of the simulated standby, still settling from its entry"),
        ("standby_reference_transient_na", reference * 1e9,
         "the lane's reference mirror at the end of the simulated standby, less its own diode current"),
        ("standby_row_selected_ua", (specimen_block + specimen_reference + strips_a) * 1e6,
         "the same with every row select left on, which the columns' switches leak through"),
        ("held_leak_fa", leak * 1e15, "held vbs node's leakage at its active level in standby, DC with gmin off"),
        ("held_pf", held_f * 1e12, "held node's capacitance: filter, line and sink gates"),
        ("held_droop_mv", q_droop / held_f * 1e3,
         f"droop over the longest stated standby of {meta['t_long']:g} s, at most full discharge"),
        ("wake_droop_mv", (active_v - value_at(time_w, column(wake, "v(xa.vbs_end)"), t_en)) * 1e3,
         "held node below its active level when en rises: the droop and the entry into standby"),
        ("wake_us", wake_us, "from en rising until every bias line, the sink and the tail are within 1% of steady state"),
        ("stated_wake_us", t_wake * 1e6, "the first read starts this long after en rises"),
    ]
    for name, value in settle.items():
        label = name.split(".")[-1].rstrip(")").replace("vsense_pix", "sink").replace("vsense_col", "tail")
        lane = "b_" if ".xb." in name else ""
        results.append((f"wake_{lane}{label}_us", value * 1e6, None))
    results += [
        ("wake_read_drift_mv", (first_drift - steady_drift) * 1e3,
         "out's drift across the HCG conversion window of the first dark read, less the steady-state read's"),
        ("first_read_drift_mv", first_drift * 1e3, "that drift of the first read after the wake"),
        ("steady_read_drift_mv", steady_drift * 1e3, "the same read from the operating point"),
        ("wake_gain_error_pct", (gain_wake / gain_steady - 1.0) * 100.0,
         "HCG gain of the first read against the steady-state read"),
        ("wake_hcg_gain", gain_wake, "first read after the wake, slope between the dark and the signal lane"),
        ("steady_hcg_gain", gain_steady, None),
        ("standby_node_min_v", lowest, "lowest node of both columns in standby"),
        ("standby_node_max_v", highest, "highest node of both columns in standby"),
        ("standby_rail_margin_v", min(lowest, vdd - highest),
         "nearest approach of any column node to a rail in standby, negative beyond it"),
        ("applied_droop_mv", applied * 1e3, "droop that the bench drew from the held node within the run"),
    ]
    return results
