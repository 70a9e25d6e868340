import math
import numbers

from kaumeas.waves import MeasureError


def _finite_number(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def worst(values, sense):
    if sense not in ("max", "min"):
        raise MeasureError(f"unknown sense {sense!r}, expected max or min")
    if not values:
        raise MeasureError("no values to pick the worst from")
    for key, value in values.items():
        if not _finite_number(value):
            raise MeasureError(f"value {value!r} of {key} is not a finite number")
    pick = max if sense == "max" else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def figure_line(name, value):
    if not isinstance(name, str) or not name or any(c.isspace() or c == "=" for c in name):
        raise MeasureError(f"figure name {name!r} is not a single word")
    if not _finite_number(value):
        raise MeasureError(f"figure {name} has no finite value ({value!r})")
    return f"{name} = {float(value):.6g}"
