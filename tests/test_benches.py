import numpy as np
import pytest

from kaumeas import aged, driver, keyed, pa, startup
from kaumeas.bench import main
from kaumeas.waves import MeasureError

F0 = 900e6
PERIOD = 1 / F0
W = 2 * np.pi * F0
NET = "@r.xdut.xboard"


def write_waves(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_log(folder, **values):
    lines = ["Circuit: test"] + [f"{name} = {value}" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def pa_columns(amplitude=1.0, second=0.1, points=400, vdd_ma=10.0, pa_ma=12.0):
    t = np.arange(60 * points, 101 * points + 1) * PERIOD / points
    phase = W * t
    # 40 ps rise from each period's start, 60 ps fall from 0.3 of the period
    offset = t % PERIOD
    gate = 1.5 * np.clip(offset / 40e-12, 0, 1) * np.clip(1 - (offset - 0.3 * PERIOD) / 60e-12, 0, 1)
    return {
        "time": t,
        "v(rfout)": amplitude * np.sin(phase) + second * np.sin(2 * phase),
        "v(rfin)": 0.4 * np.sin(phase),
        "v(carrier)": 0.8 * np.sin(phase),
        "v(xdut.drain)": 2.0 - 1.5 * np.cos(phase),
        "v(xdut.xcore.gate)": gate,
        "i(vdd)": np.full_like(t, -vdd_ma * 1e-3),
        "i(vpa)": np.full_like(t, -pa_ma * 1e-3),
        f"{NET}.rfeed[i]": 0.012 + 0.05 * np.sin(phase),
        f"{NET}.rseries[i]": -0.03 * np.sin(phase),
        f"{NET}.rfeed[p]": np.full_like(t, 1e-3),
        f"{NET}.rseries[p]": np.full_like(t, 1e-3),
        f"{NET}.rtrap[p]": np.full_like(t, 1e-3),
        f"{NET}.rmatch[p]": np.full_like(t, 1e-3),
    }


def test_pa_known_signals(tmp_path):
    write_waves(tmp_path / "pa.txt", pa_columns())
    write_log(tmp_path, vth_v=0.75)
    figures = pa.measure(tmp_path, 1.5)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 10 / 18, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 1.6) / 33, rel=1e-3)
    assert figures["supply_mw"] == pytest.approx(33.0, rel=1e-6)
    assert figures["vpeak_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["duty"] == pytest.approx(0.3 + 10e-12 / PERIOD, abs=0.002)
    assert figures["gate_fall_ps"] == pytest.approx(36.0, abs=1.0)
    assert figures["gate_rise_ps"] == pytest.approx(24.0, abs=1.0)
    # the gate crosses 0.75 V 20 ps into each period, where the drain is 2 - 1.5 cos(w 20 ps)
    assert figures["drain_on_v"] == pytest.approx(2.0 - 1.5 * np.cos(W * 20e-12), abs=0.005)
    assert figures["switch_peak_ma"] == pytest.approx(92.0, abs=0.1)
    assert figures["loss_feed_mw"] == pytest.approx(1.0, rel=1e-6)
    assert figures["loss_switch_mw"] == pytest.approx(18 - 10.0 - 4, abs=0.01)


def test_pa_halved_output_reads_6_db_down(tmp_path):
    write_waves(tmp_path / "pa.txt", pa_columns(amplitude=0.5, second=0.05))
    write_log(tmp_path, vth_v=0.75)
    assert pa.measure(tmp_path, 1.5)["pout_dbm"] == pytest.approx(10.0 - 6.02, abs=0.01)


def test_pa_supply_with_wrong_sign_fails(tmp_path):
    write_waves(tmp_path / "pa.txt", pa_columns(vdd_ma=-10.0))
    write_log(tmp_path, vth_v=0.75)
    with pytest.raises(MeasureError, match="not positive"):
        pa.measure(tmp_path, 1.5)


def test_pa_windows_that_disagree_fail(tmp_path):
    columns = pa_columns()
    growing = 1 + 0.05 * (columns["time"] - columns["time"][0]) / (40 * PERIOD)
    columns["v(rfout)"] = columns["v(rfout)"] * growing
    write_waves(tmp_path / "pa.txt", columns)
    write_log(tmp_path, vth_v=0.75)
    with pytest.raises(MeasureError, match="not settled"):
        pa.measure(tmp_path, 1.5)


def test_pa_without_threshold_fails(tmp_path):
    write_waves(tmp_path / "pa.txt", pa_columns())
    write_log(tmp_path)
    with pytest.raises(MeasureError, match="vth_v"):
        pa.measure(tmp_path, 1.5)


def test_pa_missing_column_fails(tmp_path):
    columns = pa_columns()
    del columns[f"{NET}.rtrap[p]"]
    write_waves(tmp_path / "pa.txt", columns)
    write_log(tmp_path, vth_v=0.75)
    with pytest.raises(MeasureError, match="rtrap"):
        pa.measure(tmp_path, 1.5)


def test_main_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main(pa.measure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not found" in captured.err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_waves(tmp_path / "pa.txt", pa_columns())
    write_log(tmp_path, vth_v=0.75)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main(pa.measure) == 0
    name, value = capsys.readouterr().out.splitlines()[0].split(" = ")
    assert name == "pout_dbm"
    assert float(value) == pytest.approx(10.0, abs=0.01)


def test_main_refuses_missing_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(pa.measure) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("stopped_high", "stopped_low"), ("stopped_low", "stopped_high")])
def test_keyed_picks_worst_stop_in_either_order(tmp_path, order):
    t = np.arange(0, 580e-9, 5e-12)
    gate = np.zeros_like(t)
    current = np.full_like(t, -1e-3)
    for name, level in zip(order, (0.010, 0.030)):
        start, stop = keyed.STOPS[name]
        inside = (t >= start) & (t <= stop)
        gate[inside] = level
        current[inside] = -level / 10
    parked = (t >= keyed.PARKED_START) & (t <= keyed.PARKED_START + keyed.PARKED_CYCLES * PERIOD)
    gate[parked] = 0.020
    drain = 1.5 + np.where(np.abs(t - 150e-9) < 1e-12, 2.7, 0.0)
    write_waves(tmp_path / "keyed.txt", {
        "time": t,
        "v(rfout)": 1e-4 * np.sin(W * t),
        "v(xdut.drain)": drain,
        "v(xdut.xcore.gate)": gate,
        "i(vdd)": current,
        "i(vpa)": np.zeros_like(t),
    })
    figures = keyed.measure(tmp_path, 1.5)
    assert figures["off_dbm"] == pytest.approx(-70.0, abs=0.05)
    assert figures["vpeak_v"] == pytest.approx(4.2, abs=1e-6)
    assert figures["gate_stopped_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["gate_parked_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["idle_ma"] == pytest.approx(3.0, abs=1e-3)


def startup_columns(step_ns):
    t = np.arange(0, 1.1e-6, 8e-12)
    amplitude = np.where(t < step_ns * 1e-9, 0.1, 1.0)
    return {"time": t, "v(rfout)": amplitude * np.sin(W * t)}


def test_startup_late_step(tmp_path):
    write_waves(tmp_path / "startup.txt", startup_columns(300))
    figures = startup.measure(tmp_path, 1.5)
    assert figures["settle_ns"] == pytest.approx(280.0, abs=PERIOD * 1e9 + 1e-6)
    assert figures["settled_dbm"] == pytest.approx(10.0, abs=0.02)


def test_startup_never_started_gives_no_figure(tmp_path):
    write_waves(tmp_path / "startup.txt", startup_columns(2000))
    with pytest.raises(MeasureError, match="never settled"):
        startup.measure(tmp_path, 1.5)


def write_aged(folder, fresh, aged_amplitude, rise, cut, devices=96, spread=0.0):
    write_waves(folder / "fresh.txt", pa_columns(amplitude=fresh, second=0.0))
    write_waves(folder / "aged.txt", pa_columns(amplitude=aged_amplitude, second=0.0))
    write_log(folder, vth_rise_pct=rise, sat_cut_pct=cut, aged_devices=devices,
              mulu0_spread=spread)


def test_aged_loss(tmp_path):
    write_aged(tmp_path, 1.0, 0.9, 2.5, 9.0)
    figures = aged.measure(tmp_path, 1.35, 96)
    assert figures["loss_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.01)


def test_aged_gain_reads_negative(tmp_path):
    write_aged(tmp_path, 0.9, 1.0, 2.5, 9.0)
    assert aged.measure(tmp_path, 1.35, 96)["loss_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


@pytest.mark.parametrize("rise, cut", [(1.0, 9.0), (2.5, 7.0), (2.9, 9.0), (2.5, 9.8)])
def test_aged_withheld_without_the_shift(tmp_path, rise, cut):
    write_aged(tmp_path, 1.0, 0.9, rise, cut)
    with pytest.raises(MeasureError, match="copy"):
        aged.measure(tmp_path, 1.35, 96)


@pytest.mark.parametrize("devices, spread", [(0, 0.0), (95, 0.0), (96, 0.06)])
def test_aged_withheld_when_the_switch_missed_the_cut(tmp_path, devices, spread):
    write_aged(tmp_path, 1.0, 0.9, 2.5, 9.0, devices, spread)
    with pytest.raises(MeasureError, match="switch devices"):
        aged.measure(tmp_path, 1.35, 96)


def driver_columns(width=0.35e-9, edge=50e-12, restart=True, static_high=0.0):
    t = np.arange(0, 100e-9, 2e-12)
    phase = t % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - width) / edge, 0, 1)
    pulses = 1.5 * (rise - fall)
    running = (t < 40.3e-9) | ((t > 90.6e-9) if restart else np.zeros_like(t, dtype=bool))
    return {
        "time": t,
        "v(gate)": np.where(running, pulses, 0.0),
        "v(gate_high)": np.full_like(t, static_high),
        "v(gate_rest)": np.zeros_like(t),
        "i(vdriver)": np.full_like(t, -8e-3),
    }


def test_driver_known_pulses(tmp_path):
    write_waves(tmp_path / "driver.txt", driver_columns())
    write_log(tmp_path, vth_v=0.75)
    figures = driver.measure(tmp_path, 1.5)
    width = 0.35e-9 + 50e-12
    assert figures["steady_pulse_ps"] == pytest.approx(width * 1e12, abs=1)
    assert figures["first_pulse_ps"] == pytest.approx(width * 1e12, abs=1)
    assert figures["duty"] == pytest.approx(width / PERIOD, abs=0.003)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=1)
    assert figures["rise_ps"] == pytest.approx(30.0, abs=1)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["gate_static_mv"] == pytest.approx(0.0, abs=1e-9)


def test_driver_reports_a_static_gate_left_high(tmp_path):
    write_waves(tmp_path / "driver.txt", driver_columns(static_high=0.9))
    write_log(tmp_path, vth_v=0.75)
    assert driver.measure(tmp_path, 1.5)["gate_static_mv"] == pytest.approx(900.0, abs=1e-6)


def test_driver_without_a_restart_pulse_fails(tmp_path):
    write_waves(tmp_path / "driver.txt", driver_columns(restart=False))
    write_log(tmp_path, vth_v=0.75)
    with pytest.raises(MeasureError, match="after the restart"):
        driver.measure(tmp_path, 1.5)
