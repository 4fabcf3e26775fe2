"""Figures of the array benches: streaking of a dark column and power-up of the shared bias."""

import os

import numpy as np

from .data import MeasureError, column, need, read_meta, read_table, value_at

HCG_GAIN = 6.0
LCG_GAIN = 0.6
LINES = ("vbt", "vcn", "vcp", "vbs", "vcs")
BAND_FRACTION = 0.01
BAND_FLOOR = 10e-6


def line_settle_time(time, signal, start, stop):
    """Time after start until a line stays within 1% of its peak deviation (at least 10 uV).

    The final value is the line's level at stop; the deviation is taken against it.
    Returns (settle time, peak deviation).
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasureError("no points in the settling window")
    final = value_at(time, signal, stop)
    deviation = np.abs(signal[window] - final)
    peak = float(np.max(deviation))
    band = max(BAND_FRACTION * peak, BAND_FLOOR)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0, peak
    last = outside[-1]
    times = time[window]
    if last + 1 >= times.size:
        raise MeasureError("line never settles inside the window")
    return float(times[last + 1] - start), peak


# full-scale reads of the bright columns above vclamp (V), and how far a read may stray from them
HCG_FULL_SCALE = 0.84
LCG_FULL_SCALE = 0.78
FULL_SCALE_TOLERANCE = 0.1

# the lane's own lines are reached inside it; vclamp is its port, so the bench names it
STREAK_SIGNALS = [(line, f"v(xa.{line})") for line in LINES] + [("vclamp", "v(vclamp_dark)")]


def bright_reads(time, waves, t_hs, t_ls):
    """The bright column's out above vclamp at the HCG and LCG samples, refused unless near full scale."""
    out = column(waves, "v(out_bright)")
    clamp = column(waves, "v(vclamp_dark)")
    reads = []
    for mode, instant, full in (("HCG", t_hs, HCG_FULL_SCALE), ("LCG", t_ls, LCG_FULL_SCALE)):
        read = value_at(time, out, instant) - value_at(time, clamp, instant)
        if abs(read / full - 1.0) > FULL_SCALE_TOLERANCE:
            raise MeasureError(f"the bright column reads {read:.4g} V above vclamp at its {mode} sample, "
                               f"not full scale ({full} V within {FULL_SCALE_TOLERANCE:.0%})")
        reads.append(read)
    return reads


def streak_bench(folder):
    meta = read_meta(os.path.join(folder, "streak.meta"))
    t_rst, t_hs, t_he, t_lc, t_ls = need(meta, "t_rst", "t_hs", "t_he", "t_lc", "t_ls")
    time_b, bright = read_table(os.path.join(folder, "streak_bright.dat"))
    time_d, dark = read_table(os.path.join(folder, "streak_dark.dat"))
    col = column(bright, "v(col_bright)")
    hcg_step = value_at(time_b, col, t_rst) - value_at(time_b, col, t_hs)
    lcg_step = value_at(time_b, col, t_ls) - value_at(time_b, col, t_lc)
    if hcg_step < 0.1 or lcg_step < 1.0:
        raise MeasureError(f"the bright columns do not read full scale (HCG {hcg_step:.3g} V, LCG {lcg_step:.3g} V)")
    hcg_read, lcg_read = bright_reads(time_b, bright, t_hs, t_ls)
    out_bright = column(bright, "v(out_bright)")

    def shift(instant):
        return (value_at(time_b, column(bright, "v(out_dark)"), instant)
                - value_at(time_d, column(dark, "v(out_dark)"), instant))

    results = [
        ("streak_hcg_uv", shift(t_hs) / HCG_GAIN * 1e6, "dark column's HCG read, bright row against dark row, referred to col"),
        ("streak_lcg_uv", shift(t_ls) / LCG_GAIN * 1e6, "dark column's LCG read, bright row against dark row, referred to col"),
        ("bright_hcg_step_v", hcg_step, "column step of the bright columns at HCG"),
        ("bright_hcg_out_v", value_at(time_b, out_bright, t_hs), "the bright column's out at the HCG sample"),
        ("bright_lcg_out_v", value_at(time_b, out_bright, t_ls), "the bright column's out at the LCG sample"),
        ("bright_hcg_read_v", hcg_read, "the bright column's HCG read above vclamp"),
        ("bright_lcg_read_v", lcg_read, "the bright column's LCG read above vclamp"),
    ]
    for line, name in STREAK_SIGNALS:
        signal = column(bright, name)
        hcg_settle, hcg_peak = line_settle_time(time_b, signal, t_rst, t_hs)
        lcg_settle, lcg_peak = line_settle_time(time_b, signal, t_he, t_lc)
        results.append((f"settle_{line}_us", max(hcg_settle, lcg_settle) * 1e6,
                        f"{line} at the far column after the bright row's HCG and LCG steps, worst of the two"))
        results.append((f"peak_{line}_mv", max(hcg_peak, lcg_peak) * 1e3, f"largest deviation of {line}"))
    return results


WAKE_SIGNALS = [(f"v(xa.{line})", line) for line in LINES] + [
    ("i(v.xa.vsense_pix)", "sink"), ("i(v.xa.vsense_col)", "tail"),
]
WAKE_BAND = 0.01


def last_time_outside(time, signal, band=WAKE_BAND):
    """Last instant at which a waveform is more than band (relative) from its value at the end."""
    final = float(signal[-1])
    if final == 0:
        raise MeasureError("a waveform ends at zero, so it has no relative band")
    late = float(np.interp(time[0] + 0.9 * (time[-1] - time[0]), time, signal))
    if abs(late / final - 1.0) > band / 10:
        raise MeasureError("a waveform still moves over the last tenth of the run")
    return first_time_after(time, np.abs(signal / final - 1.0) > band)


COL_BAND = 1e-3


def last_time_within(time, signal, band):
    """First instant after which a waveform stays within band (absolute) of its value at the end."""
    return first_time_after(time, np.abs(signal - signal[-1]) > band)


def first_time_after(time, outside):
    """The sample after the last one marked outside its band, or the start if none is."""
    marked = np.nonzero(outside)[0]
    if marked.size == 0:
        return float(time[0])
    if marked[-1] + 1 >= time.size:
        raise MeasureError("a waveform is still outside its band at the end of the run")
    return float(time[marked[-1] + 1])


READ_START = 4e-6
READ_END = 14e-6


def read_drift(time, out, t_first):
    """Change of out across the HCG conversion window of a read started t_first after time zero."""
    return value_at(time, out, t_first + READ_END) - value_at(time, out, t_first + READ_START)


def wake_bench(folder):
    meta = read_meta(os.path.join(folder, "wake.meta"))
    t_ramp, t_wake, t_early = need(meta, "t_ramp", "t_wake", "t_early")
    time, first = read_table(os.path.join(folder, "wake_first.dat"))
    t_read = t_ramp + t_wake
    idle = time <= t_read
    results = []
    wake = 0.0
    for name, label in WAKE_SIGNALS:
        settled = last_time_outside(time[idle], column(first, name)[idle]) - t_ramp
        wake = max(wake, settled)
        results.append((f"wake_{label}_us", settled * 1e6, f"{label} within 1% of its value at the stated wake time, from supply-up"))
    col_settled = last_time_within(time[idle], column(first, "v(col)")[idle], COL_BAND) - t_ramp
    at_wake = read_drift(time, column(first, "v(out)"), t_read)
    time_e, early = read_table(os.path.join(folder, "wake_early.dat"))
    time_s, steady = read_table(os.path.join(folder, "wake_steady.dat"))
    early_drift = read_drift(time_e, column(early, "v(out)"), t_ramp + t_early)
    early_col_drift = read_drift(time_e, column(early, "v(col)"), t_ramp + t_early)
    if abs(early_col_drift) < 1e-9:
        raise MeasureError("col does not move across the early read, so the drift has no ratio to it")
    steady_drift = read_drift(time_s, column(steady, "v(out)"), t_ramp + t_early)
    return [
        ("wake_col_us", col_settled * 1e6, "col within 1 mV of its level at the stated wake time, from supply-up"),
        ("early_col_drift_mv", early_col_drift * 1e3, "col across the HCG conversion window of the read 20 us after supply-up"),
        ("early_drift_over_col", early_drift / early_col_drift,
         "out's drift over col's in that read; near -6 where the column's own settling makes the drift"),
        ("wake_us", wake * 1e6, "every bias line, the sink and the OTA current within 1% of final, from supply-up"),
        ("wake_read_drift_mv", at_wake * 1e3, "out across the HCG conversion window of a dark read at the stated wake time"),
        ("steady_read_drift_mv", steady_drift * 1e3, "the same read from the operating point"),
        ("wake_read_error_mv", (at_wake - steady_drift) * 1e3, "first read at the stated wake time less the steady-state read"),
        ("early_read_drift_mv", early_drift * 1e3, "the same read 20 us after supply-up"),
    ] + results
