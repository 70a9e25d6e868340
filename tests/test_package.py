import numpy as np
import pytest

from kaumeas import package
from kaumeas.waves import MeasureError

F0 = 900e6
PERIOD = 1 / F0
W = 2 * np.pi * F0
POINTS = 128


def package_columns(high=(1.0, 0.1), low=(0.708, 0.0354), residue=1e-4, peak=3.5, ripple=0.04,
                    bounce=0.1):
    """Output amplitudes at 0.8 and 0.4 vpp and with the carrier stopped, drain and die supply."""
    t = np.arange(50 * POINTS, 270 * POINTS + 1) * PERIOD / POINTS
    cycle = t / PERIOD
    phase = W * t
    fundamental = np.where(cycle < 110, high[0], low[0])
    second = np.where(cycle < 110, high[1], low[1])
    running = cycle < 180
    out = np.where(running, fundamental * np.sin(phase) + second * np.sin(2 * phase),
                   residue * np.sin(1.3 * phase))
    # the die's ground bounces, and the drain and vdd ride on it
    vss = bounce * np.sin(2 * phase + 0.3)
    drain = vss + np.where(running, 2.0 - (peak - 2.0) * np.cos(phase), 1.5)
    vdd = vss + 1.5 + 0.5 * ripple * np.sin(phase)
    return {
        "time": t,
        "v(rfout)": out,
        "v(xdut.drain)": drain,
        "v(vdd)": vdd,
        "v(vss)": vss,
        "i(vsupply)": np.full_like(t, -10e-3),
        "i(vpa)": np.full_like(t, -12e-3),
    }


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_package_known_signals(tmp_path):
    write_waves(tmp_path / "package.txt", package_columns())
    figures = package.measure(tmp_path, 1.5)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pout_0p4_dbm"] == pytest.approx(10.0 + 20 * np.log10(0.708), abs=0.01)
    assert figures["drive_loss_db"] == pytest.approx(-20 * np.log10(0.708), abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    # the bounce is common to drain, vdd and vss, so neither figure sees it
    assert figures["vpeak_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(40.0, abs=0.1)
    # 0.1 mV at 1.17 GHz, which the carrier's own bin would miss
    assert figures["stopped_dbm"] == pytest.approx(10 * np.log10(1e-8 / 2 / 50 / 1e-3), abs=0.05)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 10.0 / 18.0, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(33.0, rel=1e-6)


@pytest.mark.parametrize("high, low, worst", [((1.0, 0.1), (0.708, 0.0354), -20.0),
                                              ((1.0, 0.0316), (0.708, 0.1259), -15.0)])
def test_package_picks_the_worse_second_harmonic_in_either_order(tmp_path, high, low, worst):
    write_waves(tmp_path / "package.txt", package_columns(high=high, low=low))
    assert package.measure(tmp_path, 1.5)["h2_dbc"] == pytest.approx(worst, abs=0.02)


def test_package_louder_at_the_low_level_reads_negative_loss(tmp_path):
    write_waves(tmp_path / "package.txt", package_columns(high=(0.708, 0.0708), low=(1.0, 0.1)))
    assert package.measure(tmp_path, 1.5)["drive_loss_db"] == pytest.approx(-3.0, abs=0.02)


def test_package_still_running_after_the_stop_reads_high(tmp_path):
    write_waves(tmp_path / "package.txt", package_columns(residue=1.0))
    assert package.measure(tmp_path, 1.5)["stopped_dbm"] == pytest.approx(10.0, abs=0.05)


def drifting_from(columns, first_cycle):
    cycle = columns["time"] / PERIOD
    drifting = np.where(cycle > first_cycle, 1 + 0.05 * (cycle - first_cycle) / 40, 1.0)
    columns["v(rfout)"] = columns["v(rfout)"] * drifting
    return columns


def test_package_unsettled_low_level_withholds_its_figures(tmp_path, capsys):
    write_waves(tmp_path / "package.txt", drifting_from(package_columns(), 140))
    figures = package.measure(tmp_path, 1.5)
    assert set(figures) == {"vpeak_v", "ripple_mv", "stopped_dbm", "pout_dbm", "drain_eff_pct",
                            "supply_mw"}
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(40.0, abs=0.1)
    assert "no 0.4 vpp figures" in capsys.readouterr().err


def test_package_unsettled_high_level_withholds_every_output_figure(tmp_path, capsys):
    # the drift starts inside the first 0.8 vpp window and ends at the level change
    columns = package_columns()
    cycle = columns["time"] / PERIOD
    drifting = np.where((cycle > 60) & (cycle < 110), 1 + 0.05 * (cycle - 60) / 40, 1.0)
    columns["v(rfout)"] = columns["v(rfout)"] * drifting
    write_waves(tmp_path / "package.txt", columns)
    figures = package.measure(tmp_path, 1.5)
    assert set(figures) == {"vpeak_v", "ripple_mv", "stopped_dbm"}
    assert "from cycle 60" in capsys.readouterr().err


def test_package_missing_column_fails(tmp_path):
    columns = package_columns()
    del columns["v(vss)"]
    write_waves(tmp_path / "package.txt", columns)
    with pytest.raises(MeasureError, match="v\\(vss\\)"):
        package.measure(tmp_path, 1.5)


def test_package_garbled_file_fails(tmp_path):
    write_waves(tmp_path / "package.txt", package_columns())
    text = (tmp_path / "package.txt").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "package.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        package.measure(tmp_path, 1.5)


def test_package_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        package.measure(tmp_path, 1.5)
