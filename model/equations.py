"""The column's transfer, offsets, nonlinearity and noise, one equation a function."""

import math

import numpy as np
from scipy import integrate, optimize

from .parameters import ModelError

trapezoid = getattr(np, "trapezoid", None) or np.trapz

BOLTZMANN = 1.380649e-23

# ADC input span above vclamp (V), and the specification's input spans (V)
OUTPUT_SPAN = 0.84
HCG_SPAN = 0.14
LCG_SPAN = 1.3
INL_LIMIT_PCT = 0.5

# pixel conversion gains of the dynamic-range figure (V per electron)
HCG_CONVERSION = 160e-6
LCG_CONVERSION = 10e-6

# grid of the 1/f integral, from 1 Hz, fine enough for 4 sin^2(pi f T) at its top
FLICKER_LOW = 1.0
FLICKER_POINTS = 200001
CURVE_POINTS = 101

# how far the out capacitance may be held beyond the switch bench's levels (V)
OUT_MARGIN = 0.05


def open_loop_gain(ota, level):
    """A(v) = 10^(dB(v) / 20), the OTA's DC gain at output level v.

    The bench gives the gain at a few levels, and the model interpolates its dB linearly.
    Outside the levels of the bench the OTA is not characterised, so the model stops there.
    """
    levels = np.asarray(ota.levels, dtype=float)
    if not levels[0] - 1e-9 <= level <= levels[-1] + 1e-9:
        raise ModelError(f"output level {level:.4f} V is outside the OTA's characterised range "
                         f"{levels[0]:.3f} to {levels[-1]:.3f} V")
    return 10.0 ** (float(np.interp(level, levels, ota.gains_db)) / 20.0)


def input_error(ota, start, level):
    """E(v) = integral from v0 to v of dv / A(v), the input that moves the output from v0 to v."""
    if level == start:
        return 0.0
    value, _ = integrate.quad(lambda v: 1.0 / open_loop_gain(ota, v), start, level, limit=200)
    return value


def _check_inputs(capacitors, ota):
    for name in ("cs", "cf", "cser", "c_adc", "unit"):
        if not getattr(capacitors, name) > 0:
            raise ModelError(f"capacitor {name} is not positive")
    if len(ota.levels) < 2 or len(ota.levels) != len(ota.gains_db):
        raise ModelError("the OTA needs its gain at two or more levels")
    if np.any(np.diff(ota.levels) <= 0):
        raise ModelError("the OTA's levels do not rise")


def hcg_total(capacitors):
    """C_tot = Cs + CF + Cp_inn, the capacitance that the OTA's input error charges."""
    return capacitors.cs + capacitors.cf + capacitors.cp_inn


def hcg_output(capacitors, ota, vclamp, step, charge=0.0):
    """HCG output after a column step s and a charge q put on inn after the reset.

    Charge on inn is conserved from the reset sample on, with inn = vclamp - E(out):
        CF (out - vclamp) = Cs s - q - C_tot E(out)
    s is positive when the column falls from reset to signal, so out rises.
    """
    _check_inputs(capacitors, ota)
    total = hcg_total(capacitors)
    target = capacitors.cs * step - charge

    def balance(level):
        return capacitors.cf * (level - vclamp) + total * input_error(ota, vclamp, level) - target

    low, high = ota.levels[0], ota.levels[-1]
    if balance(low) > 0 or balance(high) < 0:
        raise ModelError(f"an HCG step of {step * 1e3:.1f} mV with {charge * 1e15:.2f} fC would drive "
                         f"out beyond the OTA's characterised range {low:.3f} to {high:.3f} V")
    return optimize.brentq(balance, low, high, xtol=1e-12)


def hcg_step(capacitors, ota, vclamp, level, charge=0.0):
    """The same balance solved for the step: s = (CF (out - vclamp) + C_tot E(out) + q) / Cs."""
    return (capacitors.cf * (level - vclamp) + hcg_total(capacitors) * input_error(ota, vclamp, level)
            + charge) / capacitors.cs


def hcg_read(capacitors, ota, vclamp, reset, signal, charge=0.0):
    """One HCG double-sampled read, out - vclamp, with the reset level sampled first.

    The step is reset - signal, so the two levels in the other order give the sign-reversed
    read, or an error once out leaves the OTA's characterised range.
    """
    return hcg_output(capacitors, ota, vclamp, reset - signal, charge) - vclamp


def out_capacitance(capacitors, switches, level):
    """C_out(v) = C_adc + Cp_out + C_j(v), the capacitance of out to ground in the LCG read.

    The switch bench gives Cser + Cp_out + C_j(v) at out with the column held, so the
    junctions of the open ph_out switch are C_j(v) = bench(v) - Cser - Cp_out. A junction
    part under -2% of Cser means that bench and netlist do not describe the same circuit.
    The end values hold for OUT_MARGIN beyond the bench's levels, because the injection of
    ph_out can take out a few millivolts below vclamp.
    """
    levels = np.asarray(switches.out_levels, dtype=float)
    if not levels[0] - OUT_MARGIN <= level <= levels[-1] + OUT_MARGIN:
        raise ModelError(f"out level {level:.4f} V is outside the switch bench's range "
                         f"{levels[0]:.3f} to {levels[-1]:.3f} V")
    measured = float(np.interp(level, levels, switches.out_capacitance))
    junction = measured - capacitors.cser - capacitors.cp_out
    if junction < -0.02 * capacitors.cser:
        raise ModelError(f"out capacitance {measured * 1e15:.1f} fF at {level:.2f} V is below "
                         f"Cser and the wiring of out ({(capacitors.cser + capacitors.cp_out) * 1e15:.1f} fF)")
    return capacitors.c_adc + capacitors.cp_out + junction


def _out_charge(capacitors, switches, vclamp, level):
    stored, _ = integrate.quad(lambda v: out_capacitance(capacitors, switches, v), vclamp, level)
    return stored


def lcg_rise(capacitors, switches, vclamp, level, charge=0.0):
    """The same balance solved for the rise: r = out - vclamp + (integral of C_out - q) / Cser."""
    return level - vclamp + (_out_charge(capacitors, switches, vclamp, level) - charge) / capacitors.cser


def lcg_output(capacitors, switches, vclamp, rise, charge=0.0):
    """LCG output after the column rises by r from signal to reset, with a charge q put on out.

    Charge on out is conserved from the clamp release on, with Cser's plate following the
    column through ph_ls:
        Cser (out - vclamp - r) + integral from vclamp to out of C_out(v) dv = q
    """
    if not switches.out_levels or len(switches.out_levels) != len(switches.out_capacitance):
        raise ModelError("the switch bench gives no out capacitance")

    def balance(level):
        return capacitors.cser * (level - vclamp - rise) + _out_charge(capacitors, switches, vclamp, level) - charge

    low, high = switches.out_levels[0] - OUT_MARGIN, switches.out_levels[-1]
    if vclamp < low or balance(low) > 0 or balance(high) < 0:
        raise ModelError(f"an LCG rise of {rise * 1e3:.1f} mV with {charge * 1e15:.2f} fC would drive "
                         f"out beyond the switch bench's range {low:.3f} to {high:.3f} V")
    return optimize.brentq(balance, low, high, xtol=1e-12)


def lcg_read(capacitors, switches, vclamp, reset, signal, charge=0.0):
    """One LCG double-sampled read, out - vclamp, with the signal level sampled first."""
    return lcg_output(capacitors, switches, vclamp, reset - signal, charge) - vclamp


def slope(outputs, steps):
    """Gain as the change of the output between two levels over the change of the input."""
    (out_low, out_high), (step_low, step_high) = outputs, steps
    if abs(step_high - step_low) < 1e-6:
        raise ModelError("the two signal levels are the same")
    return (out_high - out_low) / (step_high - step_low)


def inl_pct(steps, outputs):
    """INL from the best straight line, in percent of the fitted output span."""
    x = np.asarray(steps, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise ModelError("INL needs three or more matching points")
    fit_slope, intercept = np.polyfit(x, y, 1)
    span = abs(fit_slope) * (x.max() - x.min())
    if span <= 0:
        raise ModelError("the output does not move")
    residual = y - (fit_slope * x + intercept)
    return residual / span * 100.0


def linear_range(steps, outputs, limit_pct=INL_LIMIT_PCT):
    """Largest span from the first level whose INL stays within the limit."""
    passed = 0.0
    for end in range(2, len(steps)):
        if np.max(np.abs(inl_pct(steps[:end + 1], outputs[:end + 1]))) > limit_pct:
            break
        passed = steps[end] - steps[0]
    return passed


def agreement_pct(model_gain, transistor_gain):
    """|G_model / G_transistors - 1| in percent."""
    if not transistor_gain > 0:
        raise ModelError(f"the transistors' gain {transistor_gain} is not positive")
    return abs(model_gain / transistor_gain - 1.0) * 100.0


def reset_sample_noise(capacitors, ota):
    """v_n^2 = S_w g_m / (4 C_L) at inn when ph_rst opens, OTA white noise in unity gain.

    The reset loop has one pole at g_m / (2 pi C_L), with C_L everything on ota, inn and out:
    Cs and Cp_inn, and the ADC's capacitor, Cser and Cp_out through ph_out. The ph_rst switch
    sits inside that loop, whose gain holds down its noise, so it is left out.
    """
    load = capacitors.cs + capacitors.cp_inn + capacitors.c_adc + capacitors.cser + capacitors.cp_out
    return ota.white_density ** 2 * ota.gm / (4.0 * load)


def feedback_factor(capacitors):
    """beta = CF / C_tot in the amplify phase."""
    return capacitors.cf / hcg_total(capacitors)


def amplify_load(capacitors):
    """C_L = C_adc + Cp_out + CF (1 - beta), the load of the closed loop in the amplify phase.

    Cser's plate floats during the HCG read, so Cser adds little and is left out.
    """
    return capacitors.c_adc + capacitors.cp_out + capacitors.cf * (1.0 - feedback_factor(capacitors))


def amplify_noise(capacitors, ota):
    """v_n^2 = S_w g_m / (4 beta C_L) at out, the OTA's white noise times 1/beta^2 over beta g_m / (4 C_L)."""
    return ota.white_density ** 2 * ota.gm / (4.0 * feedback_factor(capacitors) * amplify_load(capacitors))


def flicker_noise(capacitors, ota, interval):
    """v_n^2 at out = (1/beta)^2 integral of S_w f_c / f 4 sin^2(pi f T) / (1 + (f / f_cl)^2) df.

    The reset stores the OTA's 1/f noise and the signal sample subtracts it T later, and
    the closed loop's bandwidth f_cl = beta g_m / (2 pi C_L) ends the integral.
    """
    beta = feedback_factor(capacitors)
    bandwidth = beta * ota.gm / (2.0 * math.pi * amplify_load(capacitors))
    f = np.logspace(math.log10(FLICKER_LOW), math.log10(100.0 * bandwidth), FLICKER_POINTS)
    density = ota.white_density ** 2 * ota.flicker_corner / f
    weight = 4.0 * np.sin(math.pi * f * interval) ** 2 / (1.0 + (f / bandwidth) ** 2)
    return float(trapezoid(density * weight, f)) / beta ** 2


def ktc(capacitance, temp):
    """kT/C of a sampling capacitor, in V^2."""
    return BOLTZMANN * (temp + 273.15) / capacitance


def dynamic_range_db(full_scale, noise_floor):
    """DR = 20 log10(N_full / N_floor), both in electrons."""
    if not full_scale > 0 or not noise_floor > 0:
        raise ModelError("dynamic range needs a positive full scale and noise floor")
    return 20.0 * math.log10(full_scale / noise_floor)


def predict(capacitors, ota, switches, column, conditions, hcg_steps):
    """Every figure of the model at one corner, and its transfer curves over the full span.

    The gains are slopes between the two column steps of the transistors' read, with each
    mode's injection charge in both reads, so the offset cancels from the gain and is
    given apart as the read of a zero step.
    """
    _check_inputs(capacitors, ota)
    vclamp = conditions.vclamp
    small, large = hcg_steps
    lcg_steps = (small * 10.0, large * 10.0)

    hcg = [hcg_output(capacitors, ota, vclamp, step, switches.reset_charge) for step in hcg_steps]
    lcg = [lcg_output(capacitors, switches, vclamp, rise, switches.release_charge) for rise in lcg_steps]
    hcg_gain = slope(hcg, hcg_steps)
    lcg_gain = slope(lcg, lcg_steps)
    hcg_offset = hcg_output(capacitors, ota, vclamp, 0.0, switches.reset_charge) - vclamp
    lcg_offset = lcg_output(capacitors, switches, vclamp, 0.0, switches.release_charge) - vclamp

    # full spans, up to the end of each characterised range
    hcg_top = 0.999 * hcg_step(capacitors, ota, vclamp, ota.levels[-1], switches.reset_charge)
    lcg_top = 0.999 * lcg_rise(capacitors, switches, vclamp, switches.out_levels[-1], switches.release_charge)
    if hcg_top < HCG_SPAN or lcg_top < LCG_SPAN:
        raise ModelError(f"the characterised ranges reach {hcg_top:.3f} V (HCG) and {lcg_top:.3f} V (LCG) "
                         f"of input, short of the specification's spans")
    hcg_sweep = np.linspace(0.0, hcg_top, CURVE_POINTS)
    lcg_sweep = np.linspace(0.0, lcg_top, CURVE_POINTS)
    hcg_curve = np.array([hcg_output(capacitors, ota, vclamp, s, switches.reset_charge) for s in hcg_sweep])
    lcg_curve = np.array([lcg_output(capacitors, switches, vclamp, r, switches.release_charge) for r in lcg_sweep])
    hcg_in_span = hcg_sweep <= HCG_SPAN + 1e-12
    lcg_in_span = lcg_sweep <= LCG_SPAN + 1e-12
    hcg_inl = float(np.max(np.abs(inl_pct(hcg_sweep[hcg_in_span], hcg_curve[hcg_in_span]))))
    lcg_inl = float(np.max(np.abs(inl_pct(lcg_sweep[lcg_in_span], lcg_curve[lcg_in_span]))))

    # noise at col, an estimate
    gain = hcg_gain
    reset_uv = math.sqrt(reset_sample_noise(capacitors, ota)) \
        * (capacitors.cs + capacitors.cp_inn) / capacitors.cf / gain
    amplify_uv = math.sqrt(amplify_noise(capacitors, ota)) / gain
    flicker_uv = math.sqrt(flicker_noise(capacitors, ota, conditions.interval)) / gain
    adc_uv = math.sqrt(ktc(capacitors.c_adc, conditions.temp)) / gain
    column_uv = column.sink_noise
    total = math.sqrt(reset_uv ** 2 + amplify_uv ** 2 + flicker_uv ** 2 + adc_uv ** 2 + column_uv ** 2)

    # dynamic range, LCG full scale over the HCG floor
    full_scale = min(linear_range(lcg_sweep, lcg_curve), OUTPUT_SPAN / lcg_gain)
    full_electrons = full_scale / LCG_CONVERSION
    floor_electrons = total / HCG_CONVERSION

    figures = [
        ("hcg_gain", hcg_gain, "HCG gain, slope between the transistors' two column steps"),
        ("lcg_gain", lcg_gain, "LCG gain, slope between ten times those steps"),
        ("gain_ratio", hcg_gain / lcg_gain, None),
        ("hcg_offset_mv", hcg_offset * 1e3, "out - vclamp of a zero HCG step, ph_rst injection"),
        ("lcg_offset_mv", lcg_offset * 1e3, "out - vclamp of a zero LCG step, ph_out injection"),
        ("hcg_inl_pct", hcg_inl, "HCG INL over 0.14 V, from the OTA's gain against its output level"),
        ("hcg_range_v", linear_range(hcg_sweep, hcg_curve), "HCG span within 0.5% INL, up to the OTA's characterised output"),
        ("lcg_inl_pct", lcg_inl, "LCG INL over 1.3 V, from the junctions on out"),
        ("lcg_range_v", linear_range(lcg_sweep, lcg_curve), "LCG span within 0.5% INL, up to the switch bench's top level"),
        ("hcg_noise_uv", total * 1e6, "estimate, HCG input-referred, double sampled"),
        ("reset_sample_uv", reset_uv * 1e6, "estimate, OTA noise sampled when ph_rst opens"),
        ("amplify_uv", amplify_uv * 1e6, "estimate, OTA white noise at the ADC sample"),
        ("flicker_uv", flicker_uv * 1e6, "estimate, OTA 1/f noise after double sampling"),
        ("adc_ktc_uv", adc_uv * 1e6, "kT/C of the ADC's capacitor"),
        ("column_uv", column_uv * 1e6, "estimate, column sink through the follower, from col_sink_dc"),
        ("lcg_full_scale_ke", full_electrons / 1e3, "LCG full scale at 10 uV/e-"),
        ("hcg_floor_e", floor_electrons, "HCG noise floor at 160 uV/e-"),
        ("dr_db", dynamic_range_db(full_electrons, floor_electrons), "estimate, LCG full scale over HCG noise floor"),
    ]
    curves = {
        "hcg": (hcg_sweep, hcg_curve, inl_pct(hcg_sweep, hcg_curve)),
        "lcg": (lcg_sweep, lcg_curve, inl_pct(lcg_sweep, lcg_curve)),
    }
    return figures, curves
