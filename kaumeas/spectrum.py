import math

import numpy as np

from kaumeas.waves import MeasureError, _check_span, _check_trace

MIN_POINTS = 128
MAX_POINTS = 4096
COARSEST_STEP = 1 / 64


def _whole_count(value, name):
    try:
        whole = float(value).is_integer()
    except (TypeError, ValueError):
        whole = False
    if isinstance(value, bool) or not whole:
        raise MeasureError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise MeasureError(f"{name} must be at least 1, got {value!r}")
    return int(value)


def _periods(t, v, f0, start, cycles):
    t, v = _check_trace(t, v)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"f0 must be positive, got {f0!r}")
    cycles = _whole_count(cycles, "cycles")
    period = 1.0 / f0
    stop = start + cycles * period
    _check_span(t, start, stop)

    first = min(max(int(np.searchsorted(t, start, side="right")) - 1, 0), t.size - 2)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    steps = np.diff(t[first:last + 1])
    if steps.max() > COARSEST_STEP * period:
        raise MeasureError(
            f"time step {steps.max():.3g} s in [{start:g}, {stop:g}] s is coarser "
            f"than 1/64 of the {period:.4g} s period"
        )

    # follow the data density so that the linear interpolant is not aliased,
    # within bounds that keep a 1000-period record cheap
    points = MIN_POINTS
    while points < MAX_POINTS and points * float(np.median(steps)) < period:
        points *= 2

    grid = start + np.arange(cycles * points) / (points * f0)
    return np.interp(grid, t, v).reshape(cycles, points), points


def _check_harmonic(harmonic, points):
    harmonic = _whole_count(harmonic, "harmonic")
    if 2 * harmonic >= points:
        raise MeasureError(f"harmonic {harmonic} is beyond the resampled grid")
    return harmonic


def harmonic_amplitude(t, v, f0, start, cycles, harmonic=1):
    samples, points = _periods(t, v, f0, start, cycles)
    harmonic = _check_harmonic(harmonic, points)
    record = samples.ravel()
    line = np.fft.rfft(record)[samples.shape[0] * harmonic]
    return float(2.0 * abs(line) / record.size)


def _check_load(load):
    if not (math.isfinite(load) and load > 0):
        raise MeasureError(f"load must be a positive resistance, got {load!r}")


def harmonic_power(t, v, f0, start, cycles, harmonic=1, load=50.0):
    _check_load(load)
    amplitude = harmonic_amplitude(t, v, f0, start, cycles, harmonic)
    return amplitude**2 / (2.0 * load)


def dbm(watts):
    try:
        watts = float(watts)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"power {watts!r} is not a number") from error
    if not math.isfinite(watts) or watts <= 0:
        raise MeasureError(f"power {watts!r} W has no dBm value")
    return 10.0 * math.log10(watts / 1e-3)


def cycle_powers(t, v, f0, start, stop, load=50.0):
    _check_load(load)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"f0 must be positive, got {f0!r}")
    cycles = math.floor((stop - start) * f0 * (1 + 1e-9))
    if cycles < 1:
        raise MeasureError(f"[{start:g}, {stop:g}] s holds no whole period")

    samples, points = _periods(t, v, f0, start, cycles)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples, axis=1)[:, 1]) / points
    watts = amplitude**2 / (2.0 * load)
    # an output that is exactly silent (before enable, say) reads -inf, which
    # fails every floor and band test downstream instead of stopping the run
    with np.errstate(divide="ignore"):
        values = 10.0 * np.log10(watts / 1e-3)
    times = start + np.arange(1, cycles + 1) / f0
    return times, values
