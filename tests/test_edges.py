import numpy as np
import pytest

from kaumeas.envelope import crossings, edge_time, pulse_widths
from kaumeas.waves import MeasureError

PERIOD = 1e-9


def trapezoid(high_time=0.3e-9, edge=50e-12, cycles=6, step=1e-12):
    t = np.arange(0, cycles * PERIOD, step)
    phase = t % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high_time) / edge, 0, 1)
    return t, 1.5 * (rise - fall)


def test_pulse_width_of_a_known_trapezoid():
    t, v = trapezoid()
    widths = pulse_widths(t, v, 0.75, 0.5 * PERIOD, 5.5 * PERIOD)
    assert len(widths) == 5
    assert widths == pytest.approx([0.35e-9] * 5, abs=2e-12)


def test_inverted_trapezoid_reads_the_low_time():
    t, v = trapezoid()
    widths = pulse_widths(t, 1.5 - v, 0.75, 0.5 * PERIOD, 5.5 * PERIOD)
    assert widths == pytest.approx([0.65e-9] * 4, abs=2e-12)


def test_edges_are_told_apart():
    t, v = trapezoid(edge=100e-12)
    assert edge_time(t, v, 0.3, 1.2, 0.5 * PERIOD, 2 * PERIOD, rising=True) == \
        pytest.approx(60e-12, abs=1e-12)
    assert edge_time(t, v, 0.3, 1.2, 0.5 * PERIOD, 2 * PERIOD, rising=False) == \
        pytest.approx(60e-12, abs=1e-12)


def test_asymmetric_edges_in_both_senses():
    t = np.arange(0, 2e-9, 1e-12)
    v = np.interp(t, [0, 0.2e-9, 0.3e-9, 1.0e-9, 1.4e-9, 2e-9], [0, 0, 1.5, 1.5, 0, 0])
    assert edge_time(t, v, 0.3, 1.2, 0, 2e-9, rising=True) == pytest.approx(60e-12, abs=1e-12)
    assert edge_time(t, v, 0.3, 1.2, 0, 2e-9, rising=False) == pytest.approx(240e-12, abs=1e-12)


def test_no_edge_raises():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError, match="no full rising edge"):
        edge_time(t, np.zeros_like(t), 0.3, 1.2, 0, 2e-9, rising=True)


def test_crossings_outside_the_data_raise():
    t, v = trapezoid()
    with pytest.raises(MeasureError):
        crossings(t, v, 0.75, 0, 10 * PERIOD, rising=True)
