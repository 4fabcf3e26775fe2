"""Average power of a column that sleeps between frames."""

from .data import MeasureError


def duty(frame_rate, rows, row_time, wake_time):
    """Share of the frame period spent awake: the wake and every row's read."""
    if frame_rate <= 0 or rows < 1 or row_time <= 0 or wake_time < 0:
        raise MeasureError(f"no duty for {frame_rate:g} frames/s, {rows:g} rows of {row_time:g} s, wake {wake_time:g} s")
    awake = (rows * row_time + wake_time) * frame_rate
    if awake > 1.0:
        raise MeasureError(f"{rows:g} rows of {row_time * 1e6:g} us and a wake of {wake_time * 1e6:g} us "
                           f"do not fit in a frame at {frame_rate:g} frames/s")
    return awake


def average_power(frame_rate, active, standby, rows, row_time, wake_time):
    """P = P_standby + P_active (rows T_row + T_wake) f, in the unit of the two powers."""
    if active <= 0 or standby < 0 or standby > active:
        raise MeasureError(f"active power {active:g} and standby power {standby:g} do not make a sleeping column")
    return standby + active * duty(frame_rate, rows, row_time, wake_time)
