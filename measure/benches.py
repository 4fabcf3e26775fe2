"""One function per bench: read what its deck wrote in a run folder and return its figures."""

import os

import numpy as np

from . import figures
from .array import streak_bench, wake_bench
from .data import MeasureError, column, mean_over, need, read_meta, read_table, value_at
from .noise import noise_bench, row_noise_bench
from .standby import standby_bench

HCG_TARGET = 6.0
LCG_TARGET = 0.6


def _files(folder, bench):
    meta = read_meta(os.path.join(folder, bench + ".meta"))
    time, waves = read_table(os.path.join(folder, bench + ".dat"))
    return meta, time, waves


def _hcg_read(meta, time, waves, lane):
    """Column step and output of one lane's HCG read: reset at ph_rst falling, signal at the ADC sample."""
    t_rst, t_hs = need(meta, "t_rst", "t_hs")
    col = column(waves, f"v(col_{lane})")
    return (value_at(time, col, t_rst) - value_at(time, col, t_hs),
            value_at(time, column(waves, f"v(out_{lane})"), t_hs))


def _lcg_read(meta, time, waves, lane):
    """Column step and output of one lane's LCG read: signal at ph_out falling, reset at the ADC sample."""
    t_lc, t_ls = need(meta, "t_lc", "t_ls")
    col = column(waves, f"v(col_{lane})")
    return (value_at(time, col, t_ls) - value_at(time, col, t_lc),
            value_at(time, column(waves, f"v(out_{lane})"), t_ls))


def column_bench(folder):
    meta, time, waves = _files(folder, "column")
    vdd, t0, t_hs, t_he, t_ls, t_le = need(meta, "vdd", "t0", "t_hs", "t_he", "t_ls", "t_le")
    hcg_low_in, hcg_low_out = _hcg_read(meta, time, waves, "a")
    hcg_high_in, hcg_high_out = _hcg_read(meta, time, waves, "b")
    lcg_low_in, lcg_low_out = _lcg_read(meta, time, waves, "a")
    lcg_high_in, lcg_high_out = _lcg_read(meta, time, waves, "b")
    hcg_gain = figures.slope_gain(hcg_low_out, hcg_high_out, hcg_low_in, hcg_high_in)
    lcg_gain = figures.slope_gain(lcg_low_out, lcg_high_out, lcg_low_in, lcg_high_in)
    if hcg_gain <= 0 or lcg_gain <= 0:
        raise MeasureError(f"gain of the wrong sign (HCG {hcg_gain:.4g}, LCG {lcg_gain:.4g})")
    own, share = column_power(meta, time, waves)
    power = own + share
    vdd_drop = vdd - mean_over(time, column(waves, "v(xa.vdd_col)"), t0, t_le)
    vss_rise = mean_over(time, column(waves, "v(xa.vss_col)"), t0, t_le)
    out_b = column(waves, "v(out_b)")
    clamp = value_at(time, column(waves, "v(vclamp_b)"), t_hs)
    one_level_ratio = ((hcg_high_out - clamp) / hcg_high_in) / ((lcg_high_out - clamp) / lcg_high_in)
    return [
        ("hcg_gain", hcg_gain, "HCG gain, slope between the two signal levels"),
        ("lcg_gain", lcg_gain, "LCG gain, slope between the two signal levels"),
        ("gain_ratio", hcg_gain / lcg_gain, None),
        ("gain_error_pct", figures.gain_error_pct([(hcg_gain, HCG_TARGET), (lcg_gain, LCG_TARGET)]), None),
        ("power_uw", power * 1e6, "column_uw and bias_share_uw, averaged over the sequence; phase drivers' CV^2 f left out"),
        ("column_uw", own * 1e6, "the column's own vdd current and its sink current from the pixel supply"),
        ("bias_share_uw", share * 1e6, "the bias block's and the reference mirror's supply current over the array's columns"),
        ("vdd_drop_mv", vdd_drop * 1e3, "vdd rail drop at the column under test, averaged over the sequence"),
        ("vss_rise_mv", vss_rise * 1e3, "vss rail rise at the column under test, averaged over the sequence"),
        ("hcg_out_v", hcg_high_out, "out at the HCG sample, higher signal level"),
        ("lcg_out_v", lcg_high_out, "out at the LCG sample, higher signal level"),
        ("one_level_ratio", one_level_ratio,
         "the ratio taken from one level against vclamp, injection offset included, for comparison only"),
        ("hcg_droop_mv", (value_at(time, out_b, t_he) - value_at(time, out_b, t_hs)) * 1e3,
         "change of out across the HCG conversion window"),
        ("lcg_droop_mv", (value_at(time, out_b, t_le) - value_at(time, out_b, t_ls)) * 1e3,
         "change of out across the LCG conversion window"),
    ]


STOPS = {
    "inl": "first span whose INL exceeds 0.5% of it",
    "rail": "first span that has reached a rail, the column at its bottom or the output at its top",
    "sink": "first span at which the sink current has fallen by more than 2% from the top of the column",
    "end": "end of the sweep, no level failed",
}


def _linearity(folder, bench, read):
    """Levels of a linearity sweep, one run of lane 0 each: those of the required span first, then those past it."""
    meta = read_meta(os.path.join(folder, bench + ".meta"))
    lanes, span_lanes = (int(value) for value in need(meta, "lanes", "span_lanes"))
    if span_lanes < 3 or lanes < span_lanes:
        raise MeasureError(f"{span_lanes} levels in the span of {lanes}")
    runs = [read_table(os.path.join(folder, f"{bench}_{lane}.dat")) for lane in range(lanes)]
    points = np.array([read(meta, time, waves, "0") for time, waves in runs])
    return points[:, 0], points[:, 1], span_lanes, meta, runs


def span_ends(inputs, span_lanes):
    """Lanes at the bottom of the column span (largest LCG step) and at its top, in the span alone."""
    steps = np.asarray(inputs[:span_lanes])
    return int(np.argmax(steps)), int(np.argmin(steps))


def _range_figures(inputs, outputs, span_lanes, mode, sink=None):
    found, stop, reason = figures.linear_range(inputs, outputs, sink=sink)
    return [
        ("range_v", found, f"largest {mode} column span with INL within 0.5% of it"),
        ("range_stop_v", stop, STOPS[reason]),
        ("span_v", float(np.ptp(inputs[:span_lanes])), "column span of the levels that the INL row is taken over"),
        ("inl_pct", figures.inl_pct(inputs[:span_lanes], outputs[:span_lanes]),
         "over that span, best straight line, percent of the output span"),
    ]


def hcg_linearity_bench(folder):
    inputs, outputs, span_lanes, _, _ = _linearity(folder, "hcg_linearity", _hcg_read)
    return _range_figures(inputs, outputs, span_lanes, "HCG")


def lcg_linearity_bench(folder):
    inputs, outputs, span_lanes, meta, runs = _linearity(folder, "lcg_linearity", _lcg_read)
    (t_lc,) = need(meta, "t_lc")
    bottom, top = span_ends(inputs, span_lanes)
    # the column's own pixel current, apart from the other columns' copies in the lane
    sink = np.array([value_at(time, column(waves, "i(v.x0.vsense_pix)"), t_lc) for time, waves in runs])
    sink_bottom, sink_top = sink[bottom], sink[top]
    if sink_top <= 0:
        raise MeasureError("no sink current at the top of the span")
    time, waves = runs[bottom]
    col_bottom = value_at(time, column(waves, "v(col_0)"), t_lc)
    return _range_figures(inputs, outputs, span_lanes, "LCG", sink) + [
        ("col_bottom_v", col_bottom, "column at the bottom of the span"),
        ("sink_bottom_ua", sink_bottom * 1e6, "sink current with the column at the bottom of the span"),
        ("sink_change_pct", (sink_bottom / sink_top - 1.0) * 100.0, "against the top of the span"),
    ]


def settle_bench(folder):
    meta, time, waves = _files(folder, "settle")
    t_step, t_final_start, t_final_stop = need(meta, "t_step", "t_final_start", "t_final_stop")
    settle, step = figures.settle_time(time, column(waves, "v(out_0)"), t_step, t_final_start, t_final_stop)
    return [
        ("step_v", step, "HCG output step into the 0.5 pF sampling capacitor"),
        ("settle_us", settle * 1e6, "to 0.1% of the step, from the start of the column step"),
    ]


def offset_bench(folder):
    meta, time, waves = _files(folder, "offset")
    (t_hs,) = need(meta, "t_hs")
    out = value_at(time, column(waves, "v(out_0)"), t_hs)
    clamp = value_at(time, column(waves, "v(vclamp_0)"), t_hs)
    return [("hcg_offset_mv", (out - clamp) * 1e3, "out less vclamp at the HCG sample, dark")]


def read_loops(folder):
    """Frequency and the loop gain of each configuration of the stability bench."""
    frequency, waves = read_table(os.path.join(folder, "stability.dat"), complex_values=True)
    loops = {lane: figures.closed_loop_gain(column(waves, f"v(inp_{lane})"), column(waves, f"v(x{lane}.inn)"))
             for lane in ("amp", "rst")}
    return frequency, loops


def stability_bench(folder):
    frequency, loops = read_loops(folder)
    results = []
    for lane, name, about in (
        ("amp", "pm_amplify_deg", "HCG amplify: ph_rst open, ph_out closed, out on the ADC capacitor and Cser"),
        ("rst", "pm_reset_deg", "unity-gain reset at its lightest load: LCG read after ph_out opens, Cs and Cp only"),
    ):
        margin, crossing = figures.phase_margin(frequency, loops[lane])
        results.append((name, margin, about))
        results.append((name.replace("pm_", "fu_").replace("_deg", "_mhz"), crossing / 1e6, "loop unity crossing"))
    return results


def _overload_read(meta, time, waves, lane):
    t_lc2, t_ls2 = need(meta, "t_lc2", "t_ls2")
    out = column(waves, f"v(out_{lane})")
    return value_at(time, out, t_ls2) - value_at(time, out, t_lc2)


def overload_bench(folder):
    """Lanes a (dark LCG line first) and c (bright LCG line first) against the clean lane b."""
    meta, time, waves = _files(folder, "overload")
    vdd, t_plate_start, t_plate_stop = need(meta, "vdd", "t_plate_start", "t_plate_stop")
    window = (time >= t_plate_start) & (time <= t_plate_stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no points in the plate window")
    plates = [column(waves, f"plate_{lane}")[window] for lane in ("a", "c")]
    plate_max = float(max(np.max(plate) for plate in plates))
    plate_min = float(min(np.min(plate) for plate in plates))
    clean = _overload_read(meta, time, waves, "b")
    if clean <= 0.1:
        raise MeasureError("the clean LCG read gives no output step")
    error = max(abs(_overload_read(meta, time, waves, lane) / clean - 1.0) for lane in ("a", "c"))
    t_rst, t_hs = need(meta, "t_rst", "t_hs")
    col_a = column(waves, "v(col_a)")
    return [
        ("overload_in_v", value_at(time, col_a, t_rst) - value_at(time, col_a, t_hs),
         "column step of the overloaded HCG read"),
        ("overload_out_v", value_at(time, column(waves, "v(out_a)"), t_hs), "out at its HCG sample"),
        ("plate_max_v", plate_max, "highest voltage on the column-side plate of Cser, both lanes"),
        ("plate_min_v", plate_min, "lowest voltage on that plate, both lanes"),
        ("plate_margin_v", vdd - plate_max, "vdd less the plate's highest voltage"),
        ("lcg_error_pct", error * 100.0,
         "worst LCG read after the HCG overload against the same read after a dark HCG line"),
    ]


# OTA devices as (name, net at the higher potential, net at the lower), so Vds is their difference
OTA_DEVICES = [
    ("M1", "d1", "tail"), ("M2", "d2", "tail"), ("M3", "x", "d1"), ("M4", "out", "d2"),
    ("M5", "p1", "x"), ("M6", "p2", "out"), ("M7", "vdd", "p1"), ("M8", "vdd", "p2"), ("M9", "tail", "vss"),
]

# devices whose replica currents must add up to the OTA supply current
OTA_BRANCHES = [("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9",)]

REPLICA_TOLERANCE = 0.02


def _check_replica(current, expected, what):
    """A replica copies its device only if it is drawn at the same size, so its current must agree."""
    if expected <= 0:
        raise MeasureError(f"{what}: no current in the device under test")
    if abs(abs(current) / expected - 1.0) > REPLICA_TOLERANCE:
        raise MeasureError(f"{what}: replica carries {abs(current):.4g} A against {expected:.4g} A, "
                           "so its size differs from the device")


def headroom_bench(folder):
    meta = read_meta(os.path.join(folder, "headroom.meta"))
    vdd, levels, sink_levels = need(meta, "vdd", "levels", "sink_levels")
    if int(levels) < 1 or int(sink_levels) != 3:
        raise MeasureError("needs one or more output levels and three column levels")

    # OTA, every device at every output level
    worst = None
    per_device = {}
    for lane in range(int(levels)):
        nets = {"vdd": vdd, "vss": 0.0}
        for net in ("out", "d1", "d2", "x", "p1", "p2", "tail"):
            nets[net] = need(meta, f"{net}_{lane}")[0]
        (supply,) = need(meta, f"supply_{lane}")
        for branch in OTA_BRANCHES:
            total = sum(need(meta, f"ids_{name.lower()}_{lane}")[0] for name in branch)
            _check_replica(total, supply, f"{'+'.join(branch)} at out = {nets['out']:.3f} V")
        for name, high, low in OTA_DEVICES:
            (vdsat,) = need(meta, f"vdsat_{name.lower()}_{lane}")
            margin = nets[high] - nets[low] - vdsat
            per_device[name] = min(margin, per_device.get(name, margin))
            if worst is None or margin < worst[0]:
                worst = (margin, name, nets["out"])

    # sink: top of the column range, its bottom, then the compliance point below it
    sink = []
    for lane in range(3):
        col, tail, current, vdsat, replica = need(
            meta, f"col_{lane}", f"sink_tail_{lane}", f"sink_{lane}", f"vdsat_s1_{lane}", f"ids_s1_{lane}")
        _check_replica(replica, current, f"sink M1 at col = {col:.3f} V")
        sink.append((col, tail - vdsat, current))
    top, low, compliance = sink
    if not top[0] > low[0] > compliance[0]:
        raise MeasureError("column levels must fall from the top of the range to the compliance point")
    sink_worst = min(top, low, key=lambda level: level[1])

    margin, device, out = worst
    results = [
        ("ota_margin_v", margin, f"smallest Vds - Vdsat of M1 to M9, set by {device} at out = {out:.3f} V"),
        ("ota_margin_device", float(device[1:]), "the OTA device that sets it"),
        ("ota_margin_out_v", out, "the output level that sets it"),
    ]
    for name, _, _ in OTA_DEVICES:
        results.append((f"{name.lower()}_margin_v", per_device[name], None))
    results += [
        ("sink_margin_v", sink_worst[1],
         f"sink M1 Vds - Vdsat, smallest from col = {low[0]:.2f} V to {top[0]:.2f} V, at {sink_worst[0]:.2f} V"),
        ("sink_change_pct", (low[2] / top[2] - 1.0) * 100.0,
         f"sink current at col = {low[0]:.2f} V against {top[0]:.2f} V"),
        ("sink_compliance_margin_v", compliance[1], f"sink M1 Vds - Vdsat at col = {compliance[0]:.2f} V"),
        ("sink_compliance_change_pct", (compliance[2] / top[2] - 1.0) * 100.0,
         f"sink current at col = {compliance[0]:.2f} V against {top[0]:.2f} V"),
    ]
    return results




def column_power(meta, time, waves):
    """The column's own power and its share of the bias block's, from lane a's sense sources."""
    vdd, t0, t_le, columns = need(meta, "vdd", "t0", "t_le", "columns")
    if columns < 1:
        raise MeasureError(f"an array of {columns:g} columns")
    own = vdd * mean_over(time, column(waves, "i(v.xa.vsense_col)") + column(waves, "i(v.xa.vsense_pix)"), t0, t_le)
    block = vdd * mean_over(time, column(waves, "i(v.xa.vsense_bias)") + column(waves, "i(v.xa.vsense_ref)"), t0, t_le)
    if own <= 0 or block <= 0:
        raise MeasureError("the column or the bias block draws no power")
    return own, block / columns


BENCHES = {
    "column": column_bench,
    "hcg_linearity": hcg_linearity_bench,
    "lcg_linearity": lcg_linearity_bench,
    "settle": settle_bench,
    "offset": offset_bench,
    "stability": stability_bench,
    "overload": overload_bench,
    "headroom": headroom_bench,
    "noise": noise_bench,
    "row_noise": row_noise_bench,
    "streak": streak_bench,
    "wake": wake_bench,
    "standby": standby_bench,
}
