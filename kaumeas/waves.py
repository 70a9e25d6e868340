import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NONFINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


def _check_field(path, line_number, name, text):
    if NUMBER.fullmatch(text):
        return
    problem = "is not finite" if text.lower() in _NONFINITE else "is not a number"
    raise MeasureError(f"{path}: line {line_number}, column {name}: '{text}' {problem}")


def read_wrdata(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0][1]
    if all(NUMBER.fullmatch(name) or name.lower() in _NONFINITE for name in names):
        raise MeasureError(f"{path}: no header line of column names")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', expected time")
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"{path}: duplicated column name {name}")
        seen.add(name)

    row_pattern = re.compile(rf"{NUMBER.pattern}(?:\s+{NUMBER.pattern}){{{len(names) - 1}}}")
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(names)}"
            )
        if not row_pattern.fullmatch(" ".join(fields)):
            for name, field in zip(names, fields):
                _check_field(path, number, name, field)
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than 2 rows of data")

    table = np.array([fields for _, fields in lines[1:]], dtype=float)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(
            f"{path}: line {lines[row + 1][0]}, column {names[column]}: value is not finite"
        )
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time is not strictly increasing at line {lines[bad][0]}")

    missing = [name for name in required if name not in seen]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _check_trace(t, x=None):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time needs at least 2 samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not finite and strictly increasing")
    if x is None:
        return t
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError(f"trace has {x.size} samples against {t.size} time points")
    if not np.all(np.isfinite(x)):
        raise MeasureError("trace holds a value that is not finite")
    return t, x


def _check_span(t, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty or not finite")
    # a window computed as start + cycles / f0 can miss the last time point by
    # one rounding step, so the ends are allowed a part in 1e9 of the record
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window [{start:g}, {stop:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s"
        )


def window(t, start, stop):
    t = _check_trace(t)
    _check_span(t, start, stop)
    return (t >= start) & (t <= stop)


def _segments(t, x, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def mean_over(t, x, start, stop):
    t, x = _check_trace(t, x)
    _check_span(t, start, stop)
    times, values = _segments(t, x, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))
