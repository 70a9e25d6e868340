import math

import pytest

from kaumeas.select import figure_line, worst
from kaumeas.waves import MeasureError


@pytest.mark.parametrize("values", [
    {"tt": 4.1, "ss_hot": 4.4, "ff_cold": 3.9},
    {"ff_cold": 3.9, "ss_hot": 4.4, "tt": 4.1},
])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == ("ss_hot", 4.4)
    assert worst(values, "min") == ("ff_cold", 3.9)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst({}, "max")
    with pytest.raises(MeasureError, match="not a finite number"):
        worst({"tt": 1.0, "ss": math.nan}, "min")
    with pytest.raises(MeasureError, match="unknown sense"):
        worst({"tt": 1.0}, "largest")


def test_figure_line():
    assert figure_line("pout_dbm", 10.123456789) == "pout_dbm = 10.1235"
    assert figure_line("h2_dbc", -41.0) == "h2_dbc = -41"
    for value in (None, math.nan, math.inf):
        with pytest.raises(MeasureError):
            figure_line("pout_dbm", value)
    with pytest.raises(MeasureError):
        figure_line("pout dbm", 1.0)
