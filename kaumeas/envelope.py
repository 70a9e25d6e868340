import math

import numpy as np

from kaumeas.spectrum import _whole_count
from kaumeas.waves import MeasureError, _check_span, _check_trace, _segments


def duty(t, v, threshold, f0, start, cycles):
    t, v = _check_trace(t, v)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"f0 must be positive, got {f0!r}")
    if not math.isfinite(threshold):
        raise MeasureError(f"threshold {threshold!r} is not finite")
    stop = start + _whole_count(cycles, "cycles") / f0
    _check_span(t, start, stop)
    times, values = _segments(t, v, start, stop)

    left = values[:-1] - threshold
    right = values[1:] - threshold
    above = np.where((left > 0) & (right > 0), 1.0, 0.0)

    # linear crossing inside a segment that has one end above the threshold
    rising = (left <= 0) & (right > 0)
    falling = (left > 0) & (right <= 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        above = np.where(rising, right / (right - left), above)
        above = np.where(falling, left / (left - right), above)

    high = np.sum(above * np.diff(times))
    return float(high / (stop - start))


def windows_agree(first, second, tolerance):
    if not all(math.isfinite(value) for value in (first, second, tolerance)):
        raise MeasureError(f"cannot compare {first!r} and {second!r} within {tolerance!r}")
    if tolerance < 0:
        raise MeasureError(f"tolerance {tolerance!r} is negative")
    return abs(first - second) <= tolerance


def settle_ns(times, dbm_values, t_enable, floor_dbm=8.0, flat_db=0.1, flat_window=100e-9,
              band_db=1.0):
    times = np.asarray(times, dtype=float)
    values = np.asarray(dbm_values, dtype=float)
    if times.size == 0:
        raise MeasureError("the envelope record is empty")
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError(f"{times.size} period times against {values.size} values")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("period times are not finite and strictly increasing")
    # -inf stands for a silent period, only nan and +inf are unusable
    if np.any(np.isnan(values)) or np.any(values == np.inf):
        raise MeasureError("the envelope holds a value that is not a number")
    if not flat_window > 0 or times[-1] - times[0] < flat_window:
        raise MeasureError(
            f"the envelope spans {times[-1] - times[0]:.4g} s, shorter than {flat_window:.4g} s"
        )
    if not times[-1] > t_enable:
        raise MeasureError(f"the envelope ends before enable at {t_enable:g} s")

    slack = 1e-9 * (times[-1] - times[0])
    tail = values[times >= times[-1] - flat_window - slack]
    if np.any(tail < floor_dbm) or tail.max() - tail.min() > flat_db:
        return None
    settled = float(np.mean(tail))

    after = times > t_enable
    outside = after & (np.abs(values - settled) > band_db)
    if np.any(outside):
        last_exit = times[np.flatnonzero(outside)[-1]]
    else:
        last_exit = times[np.flatnonzero(after)[0]]
    return float((last_exit - t_enable) * 1e9)


def crossings(t, v, level, start, stop, rising):
    """Interpolated times at which v crosses level upwards (or downwards) in [start, stop]."""
    t, v = _check_trace(t, v)
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r} is not finite")
    _check_span(t, start, stop)
    times, values = _segments(t, v, start, stop)
    below = values < level if rising else values > level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    left, right = values[index], values[index + 1]
    return times[index] + (level - left) / (right - left) * (times[index + 1] - times[index])


def pulse_widths(t, v, level, start, stop):
    """Widths of the excursions above level that start and end inside [start, stop]."""
    ups = crossings(t, v, level, start, stop, rising=True)
    downs = crossings(t, v, level, start, stop, rising=False)
    widths = []
    for up in ups:
        later = downs[downs > up]
        if later.size:
            widths.append(float(later[0] - up))
    return widths


def edge_time(t, v, low, high, start, stop, rising):
    """Time from low to high (rising) or high to low (falling) on the first full edge in the window."""
    if not high > low:
        raise MeasureError(f"edge levels {low!r} and {high!r} are not in order")
    first, second = (low, high) if rising else (high, low)
    begins = crossings(t, v, first, start, stop, rising)
    ends = crossings(t, v, second, start, stop, rising)
    for begin in begins:
        later = ends[ends > begin]
        if later.size:
            return float(later[0] - begin)
    raise MeasureError(f"no full {'rising' if rising else 'falling'} edge in the window")


def turn_on_voltage(t, gate, drain, threshold, f0, start, cycles):
    """Mean drain voltage at the gate's upward threshold crossings over whole cycles."""
    t, gate = _check_trace(t, gate)
    _, drain = _check_trace(t, drain)
    stop = start + _whole_count(cycles, "cycles") / f0
    times = crossings(t, gate, threshold, start, stop, rising=True)
    if times.size < cycles - 1 or times.size > cycles + 1:
        raise MeasureError(f"the gate crosses {threshold:.4g} V upwards {times.size} times "
                           f"in {cycles} cycles")
    return float(np.mean(np.interp(times, t, drain)))
