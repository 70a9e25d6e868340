import numpy as np
import pytest

from kaumeas.envelope import duty, settle_ns, turn_on_voltage, windows_agree
from kaumeas.spectrum import cycle_powers
from kaumeas.waves import MeasureError

F0 = 900e6
PERIOD = 1 / F0
ENABLE = 50e-9


def trapezoid(cycles=12, edge=100e-12, above=0.3):
    # corners of a 0 to 1 V pulse whose time above 0.5 V is above * PERIOD
    flat = above * PERIOD - edge
    corners = [0.0, edge, edge + flat, 2 * edge + flat]
    t = np.concatenate([cycle * PERIOD + np.array(corners) for cycle in range(cycles)])
    v = np.tile([0.0, 1.0, 1.0, 0.0], cycles)
    return t, v


def test_duty_of_trapezoid():
    t, v = trapezoid()
    assert duty(t, v, 0.5, F0, 0.37 * PERIOD, 10) == pytest.approx(0.3, abs=0.002)
    assert duty(t, v, 0.1, F0, 0.37 * PERIOD, 10) == pytest.approx(
        0.3 + 2 * 0.4 * 100e-12 / PERIOD, abs=0.002)


def test_inverted_edge_reads_complement():
    t, v = trapezoid()
    assert duty(t, -v, -0.5, F0, 0.37 * PERIOD, 10) == pytest.approx(0.7, abs=0.002)


def test_duty_window_past_data_fails():
    t, v = trapezoid()
    with pytest.raises(MeasureError, match="outside the data"):
        duty(t, v, 0.5, F0, 2 * PERIOD, 10)


def drain_ramp(t):
    # a drain that falls 1 V a period from 1 V, so each crossing time maps to a known voltage
    return 1.0 - (t % PERIOD) / PERIOD


def test_turn_on_voltage_reads_drain_at_rising_gate():
    t, v = trapezoid(cycles=12)
    dense = np.linspace(t[0], t[-1], 20001)
    gate = np.interp(dense, t, v)
    # the gate rises through 0.5 V at 50 ps into each period and falls at 0.3 periods + 50 ps
    rise = 50e-12 / PERIOD
    fall = 0.3 + rise
    assert turn_on_voltage(dense, gate, drain_ramp(dense), 0.5, F0, 0.37 * PERIOD, 10) == \
        pytest.approx(1 - rise, abs=0.002)
    assert turn_on_voltage(dense, -gate, drain_ramp(dense), -0.5, F0, 0.37 * PERIOD, 10) == \
        pytest.approx(1 - fall, abs=0.002)


def test_turn_on_voltage_needs_one_crossing_a_cycle():
    t, v = trapezoid(cycles=12)
    dense = np.linspace(t[0], t[-1], 20001)
    with pytest.raises(MeasureError, match="upwards 0 times"):
        turn_on_voltage(dense, np.zeros_like(dense), drain_ramp(dense), 0.5, F0,
                        0.37 * PERIOD, 10)


def test_turn_on_voltage_of_short_drain_fails():
    t, v = trapezoid(cycles=12)
    with pytest.raises(MeasureError):
        turn_on_voltage(t, v, drain_ramp(t)[:-1], 0.5, F0, 0.37 * PERIOD, 10)


def test_windows_agree():
    assert windows_agree(10.02, 10.06, 0.05)
    assert not windows_agree(10.06, 10.0, 0.05)
    with pytest.raises(MeasureError):
        windows_agree(float("nan"), 10.0, 0.05)


def envelope(shape, stop=1.1e-6):
    times = np.arange(1, int(stop / PERIOD) + 1) * PERIOD
    return times, np.array([shape(time) for time in times])


def test_never_started():
    times, values = envelope(lambda time: -20.0)
    assert settle_ns(times, values, ENABLE) is None


def test_silent_output_never_settles():
    t = np.arange(1200 * 128 + 1) * PERIOD / 128
    times, values = cycle_powers(t, np.zeros_like(t), F0, 0.0, t[-1])
    assert np.all(values == -np.inf)
    assert settle_ns(times, values, ENABLE) is None


def test_late_start():
    times, values = envelope(lambda time: 10.0 if time > 400e-9 else -20.0)
    assert settle_ns(times, values, ENABLE) == pytest.approx(350.0, abs=PERIOD * 1e9)


def test_prompt_start_reads_first_period():
    times, values = envelope(lambda time: 10.0)
    assert settle_ns(times, values, ENABLE) == pytest.approx(
        times[times > ENABLE][0] * 1e9 - 50.0)


def test_overshoot_reads_last_exit():
    # +3 dB at 100 ns decaying with 60 ns, so it enters the 1 dB band at 100 + 60 ln 3 ns
    def shape(time):
        return 10.0 + (3.0 * np.exp(-(time - 100e-9) / 60e-9) if time > 100e-9 else -30.0)
    times, values = envelope(shape)
    expected = 100.0 + 60.0 * np.log(3.0) - 50.0
    assert settle_ns(times, values, ENABLE) == pytest.approx(expected, abs=PERIOD * 1e9)


def test_settled_below_floor():
    times, values = envelope(lambda time: 5.0 if time > 100e-9 else -20.0)
    assert settle_ns(times, values, ENABLE) is None
    assert settle_ns(times, values, ENABLE, floor_dbm=4.0) == pytest.approx(
        50.0, abs=PERIOD * 1e9)


def test_drifting_output():
    times, values = envelope(lambda time: 10.0 + 0.3 * time / 100e-9)
    assert settle_ns(times, values, ENABLE) is None


def test_short_or_empty_record_fails():
    with pytest.raises(MeasureError, match="empty"):
        settle_ns([], [], ENABLE)
    times, values = envelope(lambda time: 10.0, stop=90e-9)
    with pytest.raises(MeasureError, match="shorter than"):
        settle_ns(times, values, ENABLE)
