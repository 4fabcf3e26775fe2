"""Figures of the noise benches: HCG read noise of the strip in its lane, and the row noise of the shared bias."""

import math
import os

import numpy as np

from . import figures
from .data import MeasureError, column, need, read_meta, read_table

# configurations of the row noise bench: all lines live, all held quiet, vbs alone held, vclamp alone held
LINES = ("vbt", "vcn", "vcp", "vcs", "vbs", "vclamp")
HELD = {"live": (), "quiet": LINES, "vbs": ("vbs",), "vclamp": ("vclamp",)}
LANES = ("rst", "amp")

# a held line has 1 F at the column, a live one 1 aF
HELD_AT_LEAST = 0.1
LIVE_AT_MOST = 1e-15

# plausible ranges of what the decks measure before their noise runs
LIMITS = {
    "cs_cf": (3.0, 12.0),
    "rest_cf": (0.0, 2.0),
    "adc_c": (0.1e-12, 5e-12),
    "interval": (0.1e-6, 100e-6),
}


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so kT/C has no temperature")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {value}") from None


def measured(meta):
    """The deck's own capacitance ratios, ADC capacitance and interval, each inside its range."""
    values = dict(zip(LIMITS, need(meta, *LIMITS)))
    for name, (low, high) in LIMITS.items():
        if not low < values[name] < high:
            raise MeasureError(f"{name} = {values[name]:.4g} is outside {low:g} to {high:g}")
    for name, used in (("cs_cf", "cs_used"), ("rest_cf", "rest_used")):
        (gain,) = need(meta, used)
        if not math.isclose(gain, values[name], rel_tol=1e-4, abs_tol=1e-6):
            raise MeasureError(f"the charge sum used {gain:.6g} for {name}, measured {values[name]:.6g}")
    return values


def check_holds(meta):
    """Each configuration's runs must have had exactly its own lines held, in both lanes."""
    for held, lines in HELD.items():
        for lane in LANES:
            for line in LINES:
                name = f"hold_{held}_{lane}_{line}"
                (value,) = need(meta, name)
                if line in lines and not value >= HELD_AT_LEAST:
                    raise MeasureError(f"{name} = {value:.3g} F, so the {held} runs left {line} live")
                if line not in lines and not 0 < value <= LIVE_AT_MOST:
                    raise MeasureError(f"{name} = {value:.3g} F, so the {held} runs did not leave {line} live")


def sampled_ms(folder, name, interval):
    frequency, table = read_table(os.path.join(folder, name + ".dat"))
    density = column(table, "onoise_spectrum")
    return figures.integrate_density(frequency, density, figures.sampled_weight(frequency, interval))


def double_sampled_ms(folder, name, interval):
    """A noise at col that both samples see, as the difference of the two."""
    frequency, table = read_table(os.path.join(folder, name + ".dat"))
    density = column(table, "onoise_spectrum")
    return figures.integrate_density(frequency, density, 2.0 * figures.sampled_weight(frequency, interval))


def part(total_ms, held_ms, what):
    """The noise removed by holding some lines quiet, in quadrature."""
    if held_ms > total_ms:
        raise MeasureError(f"{what}: more noise with the lines held ({math.sqrt(held_ms):.4g}) "
                           f"than live ({math.sqrt(total_ms):.4g})")
    return math.sqrt(total_ms - held_ms)


def referral(folder, meta_name):
    """The run's measured values, its HCG gain and the ADC's kT/C at out."""
    meta = read_meta(os.path.join(folder, meta_name))
    values = measured(meta)
    _, gain = read_table(os.path.join(folder, "noise_gain.dat"), complex_values=True, min_rows=1)
    hcg_gain = float(np.abs(column(gain, "v(out_amp)")[0] / column(gain, "v(col_amp)")[0]))
    if not 3.0 < hcg_gain < 12.0:
        raise MeasureError(f"HCG gain {hcg_gain:.3g} from the AC run is implausible")
    return meta, values, hcg_gain, figures.ktc_mean_square(values["adc_c"], temperature())


def noise_bench(folder):
    _, values, hcg_gain, ktc_ms = referral(folder, "noise.meta")
    interval = values["interval"]

    # mean squares at out
    reset = sampled_ms(folder, "noise_reset", interval)
    amplify = sampled_ms(folder, "noise_amp", interval)
    total = (reset + amplify + ktc_ms) / hcg_gain ** 2

    pixel_ms = double_sampled_ms(folder, "noise_pixel", interval)

    # vclamp at the column to the reset sample and to out, at 10 kHz
    _, clamp = read_table(os.path.join(folder, "noise_clamp.dat"), complex_values=True, min_rows=1)
    clamp_reset = float(np.real(column(clamp, "v(qsum_rst)")[0] / column(clamp, "v(vclamp_rst)")[0]))
    clamp_amplify = float(np.real(column(clamp, "v(out_ni)")[0] / column(clamp, "v(vclamp_ni)")[0]))
    if not 0.0 < clamp_reset < clamp_amplify:
        raise MeasureError(f"vclamp reaches the reset sample at {clamp_reset:.3g} and out at {clamp_amplify:.3g}")

    return [
        ("hcg_noise_uv", math.sqrt(total) * 1e6, "estimate from .noise plus kT/C, referred to col"),
        ("reset_sample_uv", math.sqrt(reset) / hcg_gain * 1e6,
         "estimate, charge on inn when ph_rst opens, from the voltages at inn, ota and col"),
        ("amplify_uv", math.sqrt(amplify) / hcg_gain * 1e6, "estimate, amplify phase at the ADC sample"),
        ("adc_ktc_uv", math.sqrt(ktc_ms) / hcg_gain * 1e6, "kT/C of the ADC's capacitor as measured in the deck"),
        ("pixel_noise_uv", math.sqrt(pixel_ms) * 1e6, "estimate, pixel follower alone at col, double sampled"),
        ("noise_gain", hcg_gain, "HCG gain of the AC run that refers the noise"),
        ("cs_over_cf", values["cs_cf"], "Cs/CF from KCL at inn in the amplify configuration"),
        ("rest_over_cf", values["rest_cf"], "the rest of inn's capacitance over CF, as seen from vclamp"),
        ("adc_pf", values["adc_c"] * 1e12, "the ADC's sampling capacitor, from an AC run"),
        ("clamp_reset_gain", clamp_reset / hcg_gain, "vclamp to the reset sample, referred to col"),
        ("clamp_amplify_gain", clamp_amplify / hcg_gain, "vclamp to out at the ADC sample, referred to col"),
    ]


def row_noise_bench(folder):
    meta, values, hcg_gain, ktc_ms = referral(folder, "row_noise.meta")
    check_holds(meta)
    interval = values["interval"]

    # mean squares at out, each configuration, referred to col
    total = {}
    for held in HELD:
        reset = sampled_ms(folder, f"noise_reset_{held}", interval)
        amplify = sampled_ms(folder, f"noise_amp_{held}", interval)
        total[held] = (reset + amplify + ktc_ms) / hcg_gain ** 2

    row = part(total["live"], total["quiet"], "row noise")
    vbs = part(total["live"], total["vbs"], "vbs")
    vclamp = part(total["live"], total["vclamp"], "vclamp")
    if vbs > row or vclamp > row:
        raise MeasureError(f"one line's part (vbs {vbs:.3g}, vclamp {vclamp:.3g}) exceeds the row noise {row:.3g}")

    # vclamp's own noise at the column, double sampled, and its share of the row noise
    clamp_ms = double_sampled_ms(folder, "noise_vclamp", interval)
    if clamp_ms <= 0:
        raise MeasureError("vclamp carries no noise")

    return [
        ("row_noise_uv", row * 1e6,
         "estimate, part common to every column: bias block, reference mirror and lines, not the reference current"),
        ("row_vbs_uv", vbs * 1e6, "estimate, part of the row noise that holding vbs removes"),
        ("row_rest_uv", math.sqrt(row ** 2 - vbs ** 2) * 1e6,
         "estimate, the row noise less the vbs part, in quadrature"),
        ("row_vclamp_uv", vclamp * 1e6, "estimate, part of the row noise that holding vclamp at the column removes"),
        ("clamp_noise_uv", math.sqrt(clamp_ms) * 1e6, "estimate, vclamp at the column, double sampled, 10 Hz to 1 GHz"),
        ("clamp_transfer", vclamp / math.sqrt(clamp_ms),
         "row_vclamp_uv over clamp_noise_uv, for the spectrum of the lane's vclamp line"),
        ("read_noise_uv", math.sqrt(total["live"]) * 1e6,
         "estimate, the HCG read noise of this run's live lanes that the row noise is part of"),
        ("noise_gain", hcg_gain, "HCG gain of the AC run that refers the noise"),
    ]
