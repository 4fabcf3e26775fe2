"""Figures from sampled levels and waveforms."""

import math

import numpy as np

from .data import MeasureError, trapezoid

BOLTZMANN = 1.380649e-23


def slope_gain(out_low, out_high, input_low, input_high):
    """Gain as the change of the output between two signal levels over the change of the input."""
    step = input_high - input_low
    if abs(step) < 1e-6:
        raise MeasureError("the two signal levels are the same")
    return (out_high - out_low) / step


def gain_error_pct(gains_and_targets):
    """Worst relative gain error, in percent, of (gain, target) pairs."""
    if not gains_and_targets:
        raise MeasureError("no gains")
    return max(abs(gain / target - 1.0) * 100.0 for gain, target in gains_and_targets)


def inl_pct(inputs, outputs):
    """Integral nonlinearity from the best straight line, in percent of the fitted output span."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError("INL needs three or more matching points")
    slope, intercept = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if span <= 0:
        raise MeasureError("output does not move")
    residual = y - (slope * x + intercept)
    return float(np.max(np.abs(residual)) / span * 100.0)


def linear_range(inputs, outputs, limit_pct=0.5, rail_fraction=0.5, sink=None, sink_drop_pct=2.0):
    """Largest span from the first level over which the INL stays within limit_pct of that span.

    Levels come in sweep order, each past the one before. The span grows one level at a time
    and stops at the first level whose INL over the levels so far exceeds the limit, or that
    has reached a rail: its input no longer moves on (the column at its bottom), or its own
    step gain falls under rail_fraction of the mean gain below it (the output at a rail).
    Where the sink current of each level is given, it also stops at the first level whose
    current has fallen by more than sink_drop_pct from the first level's.
    Returns (range, stop, reason): stop is the span of the level that failed, or of the last
    level where none did, and reason is "inl", "rail", "sink" or "end".
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.size < 3 or x.size != y.size:
        raise MeasureError("a range needs three or more matching levels")
    if np.any(np.diff(x[:3]) < 1e-6):
        raise MeasureError("the first three levels do not rise")
    if sink is not None:
        sink = np.asarray(sink, dtype=float)
        if sink.size != x.size or not sink[0] > 0:
            raise MeasureError("the sink currents do not match the levels, or the first is not positive")
    passed = 0.0
    for k in range(1, x.size):
        span = x[k] - x[0]
        if sink is not None and sink[k] < sink[0] * (1.0 - sink_drop_pct / 100.0):
            return passed, span, "sink"
        if k == 1:
            continue
        mean_gain = (y[k - 1] - y[0]) / (x[k - 1] - x[0])
        if mean_gain <= 0:
            raise MeasureError("the output does not follow the input")
        if x[k] - x[k - 1] < 1e-3 * (x[k - 1] - x[0]):
            return passed, span, "rail"
        step_gain = (y[k] - y[k - 1]) / (x[k] - x[k - 1])
        if step_gain < rail_fraction * mean_gain:
            return passed, span, "rail"
        if inl_pct(x[: k + 1], y[: k + 1]) > limit_pct:
            return passed, span, "inl"
        passed = span
    return passed, passed, "end"


def settle_time(time, signal, step_time, final_start, final_stop, band=1e-3):
    """Settling time after a step to within band of the step size.

    The final value is the average over [final_start, final_stop]; the initial value is
    the level just before step_time. The result is the last instant outside the band,
    less step_time.
    """
    before = float(np.interp(step_time, time, signal))
    window = (time >= final_start) & (time <= final_stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no points in the final-value window")
    final = float(np.mean(signal[window]))
    step = final - before
    if abs(step) < 1e-3:
        raise MeasureError("no step")
    tolerance = abs(step) * band
    after = (time >= step_time) & (time <= final_stop)
    outside = np.abs(signal - final) > tolerance
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0, step
    last = late[-1]
    if last + 1 >= time.size or time[last + 1] > final_stop:
        raise MeasureError("output never settles inside the window")
    # crossing into the band between the last outside point and the next one
    t_a, t_b = time[last], time[last + 1]
    e_a = abs(signal[last] - final) - tolerance
    e_b = abs(signal[last + 1] - final) - tolerance
    crossing = t_a + (t_b - t_a) * e_a / (e_a - e_b) if e_a != e_b else t_b
    return crossing - step_time, step


def closed_loop_gain(v_drive, v_inn):
    """Loop gain of a follower-connected OTA from its closed loop, T = v(inn) / (v(inp) - v(inn)).

    The AC drive is on inp alone. It is exact while the OTA's output follows only its
    differential input, which leaves out its reverse transmission and common-mode gain.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_inn = np.asarray(v_inn, dtype=complex)
    error = v_drive - v_inn
    if np.any(error == 0):
        raise MeasureError("inp and inn are equal, so the loop gain is unbounded")
    return v_inn / error


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at DC."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    log_f = np.log(frequency[k - 1 : k + 1])
    log_m = np.log(magnitude[k - 1 : k + 1])
    fraction = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    return 180.0 + math.degrees(crossing_phase), crossing


def sampled_weight(frequency, interval):
    """Share of a noise density that survives correlated double sampling, per sample.

    Two samples interval apart see 4 sin^2(pi f T) of a common noise, half of it charged
    to each; above f = 1 / (4 T) each sample counts its noise whole.
    """
    f = np.asarray(frequency, dtype=float)
    weight = 2.0 * np.sin(np.pi * f * interval) ** 2
    return np.where(f < 0.25 / interval, weight, 1.0)


def integrate_density(frequency, density, weight=None):
    """Mean square of a noise voltage density (V/sqrt(Hz)) over the frequency grid."""
    f = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.size < 2 or power.size != f.size:
        raise MeasureError("noise spectrum has too few points")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    if weight is not None:
        power = power * weight
    return float(trapezoid(power, f))


def ktc_mean_square(capacitance, temperature_c):
    """kT/C of a sampling capacitor, in V^2."""
    if capacitance <= 0:
        raise MeasureError("sampling capacitance must be positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance
