import numpy as np
import pytest

from kaumeas.spectrum import cycle_powers, dbm, harmonic_amplitude, harmonic_power
from kaumeas.waves import MeasureError

F0 = 900e6
PERIOD = 1 / F0


def uniform(cycles=24, points=200):
    return np.arange(cycles * points + 1) * PERIOD / points


def uneven(cycles=24):
    # seeded mix of steps at 0.4 and 1.6 times 1/300 of a period
    rng = np.random.default_rng(7)
    steps = PERIOD / 300 * rng.choice([0.4, 1.6], size=cycles * 300)
    return np.concatenate(([0.0], np.cumsum(steps)))


def two_tone(t, first=1.0, second=0.1, phase=0.0):
    w = 2 * np.pi * F0
    return first * np.cos(w * t + phase) + second * np.sin(2 * w * t + 3 * phase)


def test_sine_into_50_ohm():
    t = uniform()
    v = np.sin(2 * np.pi * F0 * t)
    assert dbm(harmonic_power(t, v, F0, 2 * PERIOD, 20)) == pytest.approx(10.0, abs=0.01)


def test_factor_of_two_is_seen():
    t = uniform()
    v = np.sin(2 * np.pi * F0 * t)
    half = dbm(harmonic_power(t, v / 2, F0, 2 * PERIOD, 20))
    double_load = dbm(harmonic_power(t, v, F0, 2 * PERIOD, 20, load=100.0))
    assert half == pytest.approx(10.0 - 6.0206, abs=0.01)
    assert double_load == pytest.approx(10.0 - 3.0103, abs=0.01)


@pytest.mark.parametrize("t", [uniform(), uneven()], ids=["uniform", "uneven"])
@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_second_harmonic(t, phase):
    v = two_tone(t, phase=phase)
    fundamental = harmonic_power(t, v, F0, 1.3 * PERIOD, 20)
    second = harmonic_power(t, v, F0, 1.3 * PERIOD, 20, harmonic=2)
    assert dbm(fundamental) == pytest.approx(10.0, abs=0.01)
    assert dbm(second) - dbm(fundamental) == pytest.approx(-20.0, abs=0.01)


def test_harmonics_land_in_their_own_bins():
    t = uniform()
    assert harmonic_amplitude(t, two_tone(t, first=0.0), F0, 2 * PERIOD, 20) < 1e-6
    assert harmonic_amplitude(t, two_tone(t, second=0.0), F0, 2 * PERIOD, 20, 2) < 1e-6
    assert harmonic_amplitude(t, two_tone(t, first=0.0), F0, 2 * PERIOD, 20, 2) == \
        pytest.approx(0.1, rel=1e-3)


def test_bad_windows_fail():
    t = uniform()
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="outside the data"):
        harmonic_amplitude(t, v, F0, 10 * PERIOD, 20)
    with pytest.raises(MeasureError, match="at least 1"):
        harmonic_amplitude(t, v, F0, 2 * PERIOD, 0)
    coarse = uniform(points=50)
    with pytest.raises(MeasureError, match="coarser than 1/64"):
        harmonic_amplitude(coarse, np.sin(2 * np.pi * F0 * coarse), F0, 2 * PERIOD, 20)


def test_dbm_rejects_no_power():
    assert dbm(1e-3) == pytest.approx(0.0)
    for watts in (0.0, -1e-3, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            dbm(watts)


def test_cycle_powers_follow_a_step():
    t = uniform(cycles=12)
    amplitude = np.where(t < 5 * PERIOD, 0.5, 1.0)
    v = amplitude * np.sin(2 * np.pi * F0 * t)
    times, values = cycle_powers(t, v, F0, PERIOD, 11 * PERIOD)
    assert times == pytest.approx(np.arange(2, 12) * PERIOD)
    assert values[:4] == pytest.approx([10.0 - 6.0206] * 4, abs=0.01)
    assert values[4:] == pytest.approx([10.0] * 6, abs=0.01)
