import numpy as np
import pytest

from kaumeas import carrier
from kaumeas.waves import MeasureError


def write_frequency(folder, frequency):
    (folder / "carrier_hz.txt").write_text(f"carrier_hz = {frequency:e}\n")


def write_output(path, frequency, amplitude=1.0, drift=0.0):
    t = np.arange(60e-9, 118e-9, 2e-12)
    growth = 1 + drift * (t - t[0]) / (t[-1] - t[0])
    out = amplitude * growth * np.sin(2 * np.pi * frequency * t)
    lines = ["time v(rfout)"] + [f"{x:.9e} {y:.9e}" for x, y in zip(t, out)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("frequency", [863e6, 928e6])
def test_carrier_output_at_its_own_frequency(tmp_path, frequency):
    write_frequency(tmp_path, frequency)
    write_output(tmp_path / "carrier.txt", frequency)
    assert carrier.measure(tmp_path, 1.5)["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_carrier_read_at_another_frequency_reads_low(tmp_path):
    # a 928 MHz output read at 900 MHz over 20 periods leaks through at about 3.6 dBm
    write_frequency(tmp_path, 900e6)
    write_output(tmp_path / "carrier.txt", 928e6)
    assert carrier.measure(tmp_path, 1.5)["pout_dbm"] < 5.0


def test_carrier_without_its_frequency_fails(tmp_path):
    write_output(tmp_path / "carrier.txt", 900e6)
    with pytest.raises(MeasureError, match="carrier_hz.txt: file not found"):
        carrier.measure(tmp_path, 1.5)


def test_carrier_garbled_frequency_fails(tmp_path):
    (tmp_path / "carrier_hz.txt").write_text("carrier_hz = 9oo MHz\n")
    write_output(tmp_path / "carrier.txt", 900e6)
    with pytest.raises(MeasureError, match="no line"):
        carrier.measure(tmp_path, 1.5)


def test_carrier_outside_the_band_fails(tmp_path):
    write_frequency(tmp_path, 2.7e9)
    write_output(tmp_path / "carrier.txt", 2.7e9)
    with pytest.raises(MeasureError, match="outside"):
        carrier.measure(tmp_path, 1.5)


def test_carrier_unsettled_fails(tmp_path):
    write_frequency(tmp_path, 900e6)
    write_output(tmp_path / "carrier.txt", 900e6, drift=0.1)
    with pytest.raises(MeasureError, match="not settled"):
        carrier.measure(tmp_path, 1.5)


def test_carrier_missing_record_fails(tmp_path):
    write_frequency(tmp_path, 900e6)
    with pytest.raises(MeasureError, match="not found"):
        carrier.measure(tmp_path, 1.5)


def test_lowest_level_known_answer():
    outputs = {0.8: 10.0, 0.6: 9.9, 0.4: 9.5, 0.3: 8.7, 0.2: None}
    assert carrier.lowest_level(outputs, 0.8) == 0.4


def test_lowest_level_stops_at_the_first_failure_from_the_top():
    # a level that works again below a failed one does not count
    outputs = {0.8: 10.0, 0.6: 8.5, 0.4: 9.8}
    assert carrier.lowest_level(outputs, 0.8) == 0.8


def test_lowest_level_takes_the_levels_in_any_order():
    outputs = {0.2: None, 0.4: 9.5, 0.8: 10.0, 0.3: 8.7, 0.6: 9.9}
    assert carrier.lowest_level(outputs, 0.8) == 0.4


def test_lowest_level_without_the_reference_fails():
    with pytest.raises(MeasureError, match="reference"):
        carrier.lowest_level({0.8: None, 0.4: 9.0}, 0.8)
