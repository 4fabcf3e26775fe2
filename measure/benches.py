"""One function per bench: read what its deck wrote in a run folder and return its figures."""

import math
import os

import numpy as np

from . import figures
from .data import MeasureError, column, mean_over, need, read_meta, read_table, value_at

HCG_TARGET = 6.0
LCG_TARGET = 0.6
ADC_CAPACITANCE = 0.5e-12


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
    supply = column(waves, "i(vdd_a)") + column(waves, "i(vpix_a)")
    power = -vdd * mean_over(time, supply, t0, t_le)
    if power <= 0:
        raise MeasureError("the supplies deliver no power")
    out_b = column(waves, "v(out_b)")
    clamp = value_at(time, column(waves, "v(vclamp_b)"), t_hs)
    one_level_ratio = ((hcg_high_out - clamp) / hcg_high_in) / ((lcg_high_out - clamp) / lcg_high_in)
    return [
        ("hcg_gain", hcg_gain, "HCG gain, slope between the two signal levels"),
        ("lcg_gain", lcg_gain, "LCG gain, slope between the two signal levels"),
        ("gain_ratio", hcg_gain / lcg_gain, None),
        ("gain_error_pct", figures.gain_error_pct([(hcg_gain, HCG_TARGET), (lcg_gain, LCG_TARGET)]), None),
        ("power_uw", power * 1e6, "vdd and pixel supply, averaged over the sequence; phase drivers left out"),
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
    "end": "end of the sweep, no level failed",
}


def _linearity(folder, bench, read):
    """Levels of a linearity sweep: those of the required span first, then those past it."""
    meta, time, waves = _files(folder, bench)
    lanes, span_lanes = (int(value) for value in need(meta, "lanes", "span_lanes"))
    if span_lanes < 3 or lanes < span_lanes:
        raise MeasureError(f"{span_lanes} levels in the span of {lanes}")
    points = np.array([read(meta, time, waves, str(lane)) for lane in range(lanes)])
    return points[:, 0], points[:, 1], span_lanes, meta, time, waves


def span_ends(inputs, span_lanes):
    """Lanes at the bottom of the column span (largest LCG step) and at its top, in the span alone."""
    steps = np.asarray(inputs[:span_lanes])
    return int(np.argmax(steps)), int(np.argmin(steps))


def _range_figures(inputs, outputs, span_lanes, mode):
    found, stop, reason = figures.linear_range(inputs, outputs)
    return [
        ("range_v", found, f"largest {mode} column span with INL within 0.5% of it"),
        ("range_stop_v", stop, STOPS[reason]),
        ("span_v", float(np.ptp(inputs[:span_lanes])), "column span of the levels that the INL row is taken over"),
        ("inl_pct", figures.inl_pct(inputs[:span_lanes], outputs[:span_lanes]),
         "over that span, best straight line, percent of the output span"),
    ]


def hcg_linearity_bench(folder):
    inputs, outputs, span_lanes, _, _, _ = _linearity(folder, "hcg_linearity", _hcg_read)
    return _range_figures(inputs, outputs, span_lanes, "HCG")


def lcg_linearity_bench(folder):
    inputs, outputs, span_lanes, meta, time, waves = _linearity(folder, "lcg_linearity", _lcg_read)
    (t_lc,) = need(meta, "t_lc")
    bottom, top = span_ends(inputs, span_lanes)
    sink_bottom = -value_at(time, column(waves, f"i(vpix_{bottom})"), t_lc)
    sink_top = -value_at(time, column(waves, f"i(vpix_{top})"), t_lc)
    if sink_top <= 0:
        raise MeasureError("no sink current at the top of the span")
    col_bottom = value_at(time, column(waves, f"v(col_{bottom})"), t_lc)
    return _range_figures(inputs, outputs, span_lanes, "LCG") + [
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


def stability_bench(folder):
    frequency, inject = read_table(os.path.join(folder, "stability_v.dat"), complex_values=True)
    frequency_i, current = read_table(os.path.join(folder, "stability_i.dat"), complex_values=True)
    if frequency.size != frequency_i.size or np.any(frequency != frequency_i):
        raise MeasureError("the two injection runs have different frequencies")
    results = []
    for lane, name, about in (
        ("amp", "pm_amplify_deg", "HCG amplify: ph_rst open, ph_out closed, out on the ADC capacitor and Cser"),
        ("rst", "pm_reset_deg", "unity-gain reset at its lightest load: LCG read after ph_out opens, Cs and Cp only"),
    ):
        loop = figures.tian_loop_gain(
            column(inject, f"v(x_{lane})"), column(inject, f"i(vinj_{lane})"),
            column(current, f"v(x_{lane})"), column(current, f"i(vinj_{lane})"))
        margin, crossing = figures.phase_margin(frequency, loop)
        results.append((name, margin, about))
        results.append((name.replace("pm_", "fu_").replace("_deg", "_mhz"), crossing / 1e6, "loop unity crossing"))
    return results


def noise_bench(folder):
    meta = read_meta(os.path.join(folder, "noise.meta"))
    (interval,) = need(meta, "interval")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so kT/C has no temperature")
    try:
        temp = float(temp)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {temp}") from None
    f_reset, reset = read_table(os.path.join(folder, "noise_reset.dat"))
    f_amp, amplify = read_table(os.path.join(folder, "noise_amp.dat"))
    f_pix, pixel = read_table(os.path.join(folder, "noise_pixel.dat"))
    _, gain = read_table(os.path.join(folder, "noise_gain.dat"), complex_values=True, min_rows=1)
    hcg_gain = float(np.abs(column(gain, "v(out_amp)")[0] / column(gain, "v(col_amp)")[0]))
    if not 3.0 < hcg_gain < 12.0:
        raise MeasureError(f"HCG gain {hcg_gain:.3g} from the AC run is implausible")
    reset_ms = figures.integrate_density(
        f_reset, column(reset, "onoise_spectrum"), figures.sampled_weight(f_reset, interval))
    amplify_ms = figures.integrate_density(
        f_amp, column(amplify, "onoise_spectrum"), figures.sampled_weight(f_amp, interval))
    ktc_ms = figures.ktc_mean_square(ADC_CAPACITANCE, temp)
    pixel_ms = figures.integrate_density(
        f_pix, column(pixel, "onoise_spectrum"), 2.0 * figures.sampled_weight(f_pix, interval))
    total = math.sqrt(reset_ms + amplify_ms + ktc_ms) / hcg_gain
    return [
        ("hcg_noise_uv", total * 1e6, "estimate from .noise plus kT/C, referred to col"),
        ("reset_sample_uv", math.sqrt(reset_ms) / hcg_gain * 1e6, "estimate, charge sampled when ph_rst opens"),
        ("amplify_uv", math.sqrt(amplify_ms) / hcg_gain * 1e6, "estimate, amplify phase at the ADC sample"),
        ("adc_ktc_uv", math.sqrt(ktc_ms) / hcg_gain * 1e6, "kT/C of 0.5 pF"),
        ("pixel_noise_uv", math.sqrt(pixel_ms) * 1e6, "estimate, pixel follower alone at col, double sampled"),
        ("noise_gain", hcg_gain, "HCG gain of the AC run that refers the noise"),
    ]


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


BENCHES = {
    "column": column_bench,
    "hcg_linearity": hcg_linearity_bench,
    "lcg_linearity": lcg_linearity_bench,
    "settle": settle_bench,
    "offset": offset_bench,
    "stability": stability_bench,
    "noise": noise_bench,
    "overload": overload_bench,
}
