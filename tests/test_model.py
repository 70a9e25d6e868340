import math

import numpy as np
import pytest

from conftest import ROOT, signoff_environment
from kaumeas import model
from kaumeas.waves import MeasureError

F0 = 900e6
PERIOD = 1 / F0
W = 2 * np.pi * F0
R = 90.0
OSDI = ROOT / model.OSDI


def ideal(wcr, wlr, xr, duty, supply=1.0, **extra):
    """The model on a network given in the normalised form of the class-E tables."""
    parameters = {"cshunt": wcr / (W * R), "lfeed": wlr * R / W, "rload": R, "xseries": xr * R,
                  "duty": duty, "ron": 0.0}
    parameters.update(extra)
    return parameters


def run(tmp_path, parameters, supply=1.0, name="run"):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: make model")
    return model.evaluate(tmp_path / name, parameters, supply, OSDI)


def normalised_power(figures, supply=1.0):
    return 1e-3 * 10 ** (figures["pout_dbm"] / 10) * R / supply ** 2


# the tuned finite-feed network for d = 0.3, q = 1.1
def test_tuned_network_at_its_duty(tmp_path):
    figures = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3))
    assert normalised_power(figures) == pytest.approx(0.91, abs=0.02)
    assert figures["peak_v"] == pytest.approx(2.63, abs=0.02)
    assert abs(figures["drain_on_v"]) < 0.01
    assert abs(figures["drain_slope_v"]) < 0.02
    assert figures["drain_eff_pct"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("duty, peak", [(0.2, 2.56), (0.4, 2.68)])
def test_tuned_network_off_its_duty(tmp_path, duty, peak):
    figures = run(tmp_path, ideal(2.50, 0.33, 0.18, duty))
    assert figures["peak_v"] == pytest.approx(peak, abs=0.02)
    # the shunt is not empty at turn-on, and the switch takes that charge
    assert figures["drain_on_v"] > 0.2
    assert 90 < figures["drain_eff_pct"] < 99.9
    assert figures["loss_switch_w"] > 0


def test_peak_moves_little_with_duty_on_one_network(tmp_path):
    peaks = [run(tmp_path, ideal(2.50, 0.33, 0.18, duty), name=f"d{duty}")["peak_v"]
             for duty in (0.4, 0.2, 0.3)]
    assert peaks[1] < peaks[2] < peaks[0]


@pytest.mark.parametrize("wcr, wlr, xr, power, peak", [
    (0.1836, 1000.0, 1.1525, 0.577, 3.56),
    (0.68, 0.73, 0.0, 1.36, 3.65),
])
def test_half_duty_rows(tmp_path, wcr, wlr, xr, power, peak):
    figures = run(tmp_path, ideal(wcr, wlr, xr, 0.5))
    assert normalised_power(figures) == pytest.approx(power, abs=0.02)
    assert figures["peak_v"] == pytest.approx(peak, abs=0.03)


def test_power_goes_with_supply_squared(tmp_path):
    low = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3), supply=1.0, name="low")
    high = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3), supply=2.0, name="high")
    assert high["pout_dbm"] - low["pout_dbm"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert high["peak_v"] == pytest.approx(2 * low["peak_v"], rel=1e-4)


def test_losses_cost_power_and_efficiency(tmp_path):
    lossless = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3), name="lossless")
    lossy = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3, ron=3.0, rfeed=2.0, gain=0.8), name="lossy")
    assert lossy["loss_switch_w"] > 0 and lossy["loss_feed_w"] > 0
    assert lossy["pout_dbm"] < lossless["pout_dbm"] + 10 * math.log10(0.8)
    delivered = 1e-3 * 10 ** (lossy["pout_dbm"] / 10)
    supplied = lossy["idc_a"] * 1.0
    assert lossy["drain_eff_pct"] == pytest.approx(100 * delivered / supplied, rel=1e-6)
    assert supplied == pytest.approx(delivered / 0.8 + lossy["loss_switch_w"] + lossy["loss_feed_w"],
                                     rel=1e-6)


def test_on_resistance_follows_temperature_and_gate_drive(tmp_path):
    base = ideal(2.50, 0.33, 0.18, 0.3, ron=4.0, tref=27.0, vref=1.0, ron_vth=0.5, ron_texp=1.5)
    weaker = run(tmp_path, base, name="weaker")
    stronger = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3, ron=2.0, vref=1.0), name="stronger")
    # twice the gate drive of the fit halves the on-resistance
    driven = run(tmp_path, dict(base, vref=0.75), name="driven")
    assert driven["pout_dbm"] == pytest.approx(stronger["pout_dbm"], abs=1e-6)
    assert weaker["pout_dbm"] < driven["pout_dbm"] - 0.1
    # fitted 50 K warmer, so 27 C is cooler and the switch stronger
    cooled = run(tmp_path, dict(base, tref=77.0), name="cooled")
    scaled = run(tmp_path, ideal(2.50, 0.33, 0.18, 0.3, ron=4.0 * (300.15 / 350.15) ** 1.5, vref=1.0),
                 name="scaled")
    assert cooled["pout_dbm"] == pytest.approx(scaled["pout_dbm"], abs=1e-6)


# equivalent switch
def test_rectangle_gives_its_own_duty_and_resistance():
    t = np.linspace(0, 10 * PERIOD, 10001)
    g = np.where((t % PERIOD) < 0.3 * PERIOD, 0.5, 0.0)
    duty, ron = model.equivalent_switch(t, g, 0, 10 * PERIOD)
    assert duty == pytest.approx(0.3, abs=0.002)
    assert ron == pytest.approx(2.0, rel=0.01)


def test_triangle_is_a_shorter_weaker_rectangle():
    t = np.linspace(0, 10 * PERIOD, 20001)
    phase = (t % PERIOD) / PERIOD
    g = np.clip(1 - np.abs(phase - 0.2) / 0.2, 0, None)
    duty, ron = model.equivalent_switch(t, g, 0, 10 * PERIOD)
    # mean 0.2, mean square 0.4 / 3
    assert duty == pytest.approx(0.3, abs=0.002)
    assert ron == pytest.approx(1.5, rel=0.01)


def test_switch_that_never_conducts_fails():
    t = np.linspace(0, PERIOD, 101)
    with pytest.raises(MeasureError, match="never conducts"):
        model.equivalent_switch(t, np.zeros_like(t), 0, PERIOD)


# conductance table
def table(chords=(0.05, 0.1, 0.2), shuffle=False):
    gates = np.round(np.arange(0, 2.001, 0.01), 6)
    rows = []
    for chord in chords:
        g = 0.5 * np.clip(gates - 0.7, 0, None) * (1 - chord)
        rows += [(gate, chord, -conductance * chord) for gate, conductance in zip(gates, g)]
    rows = np.array(rows)
    if shuffle:
        rows = rows[np.random.default_rng(7).permutation(len(rows))]
    return {"v(gate)": rows[:, 0], "v(chord)": rows[:, 1], "i(vchord)": rows[:, 2]}


def test_conductance_between_drain_voltages():
    grid = model.conductance_grid(table())
    assert model.conductance(grid, [1.5], 0.1)[0] == pytest.approx(0.4 * 0.9, rel=1e-9)
    assert model.conductance(grid, [1.5], 0.15)[0] == pytest.approx(0.4 * 0.85, rel=1e-9)
    # below the lowest drain voltage, the small-signal column
    assert model.conductance(grid, [1.5], 0.01)[0] == pytest.approx(0.4 * 0.95, rel=1e-9)
    assert model.conductance(grid, [0.3], 0.1)[0] == 0


def test_conductance_table_in_any_order():
    ordered = model.conductance_grid(table())
    shuffled = model.conductance_grid(table(shuffle=True))
    for first, second in zip(ordered, shuffled):
        assert np.allclose(first, second)


def test_conductance_outside_the_table_fails():
    grid = model.conductance_grid(table())
    with pytest.raises(MeasureError, match="past the table"):
        model.conductance(grid, [1.5], 0.25)
    with pytest.raises(MeasureError, match="outside the table"):
        model.conductance(grid, [2.2], 0.1)


def test_threshold_of_a_linear_conductance():
    grid = model.conductance_grid(table())
    assert model.threshold_gate(grid, 1.5) == pytest.approx(0.7, abs=1e-9)
    flat = table()
    flat["i(vchord)"] = np.full_like(flat["i(vchord)"], -0.01)
    with pytest.raises(MeasureError, match="does not rise"):
        model.threshold_gate(model.conductance_grid(flat), 1.5)


def test_one_drain_voltage_is_no_table():
    with pytest.raises(MeasureError, match="drain voltages"):
        model.conductance_grid(table(chords=(0.1,)))


def write_table(path, text):
    path.write_text(text)
    return path


def test_dc_table_read_and_refused(tmp_path):
    good = "v(gate) v(chord) i(vchord)\n0 0.1 -1e-9\n0.5 0.1 -2e-3\n1.0 0.1 -3e-2\n"
    columns = model.read_table(write_table(tmp_path / "good.txt", good), ("v(gate)", "i(vchord)"))
    assert columns["i(vchord)"][2] == pytest.approx(-3e-2)
    with pytest.raises(MeasureError, match="missing column"):
        model.read_table(tmp_path / "good.txt", ("v(drain)",))
    garbled = good.replace("0.5 0.1", "0.5 x0.1")
    with pytest.raises(MeasureError, match="line 3"):
        model.read_table(write_table(tmp_path / "garbled.txt", garbled), ("v(gate)",))
    with pytest.raises(MeasureError, match="not found"):
        model.read_table(tmp_path / "absent.txt", ("v(gate)",))
    with pytest.raises(MeasureError, match="line 4"):
        model.read_table(write_table(tmp_path / "nan.txt", good.replace("-3e-2", "nan")), ("v(gate)",))


# plain-load drive run
def write_drive(folder, duty_late=0.3, vth=0.8, supply_ma=12.0):
    points = 200
    t = np.arange(0, 111 * points + 1) * PERIOD / points
    phase = (t % PERIOD) / PERIOD
    high = np.where(t < 90 * PERIOD, 0.3, duty_late)
    gate = np.where(phase < high, 1.5, 0.0)
    names = ["time", "v(xcore.gate)", "v(carrier)", "v(rfin)", "i(vdd)"]
    columns = [t, gate, 0.4 * np.sin(W * t), 0.2 * np.sin(W * t), np.full_like(t, -supply_ma * 1e-3)]
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*columns)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drive.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"Circuit: test\nvth_v = {vth}\n")


def test_drive_run_gives_duty_and_driver_power(tmp_path):
    write_drive(tmp_path)
    waves, windows = model.drive_figures(tmp_path, 1.5)
    assert windows[1]["duty"] == pytest.approx(0.3, abs=0.006)
    assert windows[1]["driver_mw"] == pytest.approx(18.0, rel=1e-6)
    grid = model.conductance_grid(table())
    switch_duty, ron = model.effective_switch(waves, windows, grid, 0.1)
    assert switch_duty == pytest.approx(0.3, abs=0.006)
    assert ron == pytest.approx(1 / 0.36, rel=0.01)


def test_drive_run_that_drifts_fails(tmp_path):
    write_drive(tmp_path, duty_late=0.33)
    with pytest.raises(MeasureError, match="not settled"):
        model.drive_figures(tmp_path, 1.5)


def test_drive_run_without_a_threshold_fails(tmp_path):
    write_drive(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: test\nthreshold search failed\n")
    with pytest.raises(MeasureError, match="vth_v"):
        model.drive_figures(tmp_path, 1.5)


# network
def write_logs(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(f"{name} = {value}" for name, value in values.items()))


def test_network_parameters_in_the_model_units(tmp_path):
    write_logs(tmp_path / "network", lfeed_nh=5.25, rfeed_ohm=1.98, rload_ohm=87.9, xseries_ohm=16.0,
               gain=0.81, cpad_pf=0.15)
    write_logs(tmp_path / "parked", cshunt_pf=4.58)
    card = model.network_parameters(tmp_path / "network", tmp_path / "parked")
    assert card["lfeed"] == pytest.approx(5.25e-9)
    assert card["cshunt"] == pytest.approx(4.73e-12)
    assert card["xseries"] == pytest.approx(16.0)


def test_network_without_its_drain_pad_fails(tmp_path):
    write_logs(tmp_path / "network", lfeed_nh=5.25, rfeed_ohm=1.98, rload_ohm=87.9, xseries_ohm=16.0,
               gain=0.81)
    write_logs(tmp_path / "parked", cshunt_pf=4.58)
    with pytest.raises(MeasureError, match="cpad_pf"):
        model.network_parameters(tmp_path / "network", tmp_path / "parked")


@pytest.mark.parametrize("name, value", [("gain", 1.2), ("lfeed_nh", -1.0), ("rload_ohm", 0.0)])
def test_network_that_is_not_a_load_fails(tmp_path, name, value):
    values = dict(lfeed_nh=5.25, rfeed_ohm=1.98, rload_ohm=87.9, xseries_ohm=16.0, gain=0.81, cpad_pf=0.15)
    values[name] = value
    write_logs(tmp_path / "network", **values)
    write_logs(tmp_path / "parked", cshunt_pf=4.58)
    with pytest.raises(MeasureError, match="passive"):
        model.network_parameters(tmp_path / "network", tmp_path / "parked")


# the on-state drain voltage
def fake_model(monkeypatch, on_state):
    def fake(folder, parameters, supply, osdi, header=None):
        return {"vsw_v": on_state(parameters["ron"]), "pout_dbm": 10.0}
    monkeypatch.setattr(model, "evaluate", fake)
    # conductance 0.36 S at 0.1 V falling by 10% per 0.1 V
    return model.conductance_grid(table(chords=(0.05, 0.1, 0.2, 0.4, 0.8)))


@pytest.mark.parametrize("current", [0.03, 0.08])
def test_on_state_voltage_settles_where_the_current_meets_the_switch(tmp_path, monkeypatch, current):
    grid = fake_model(monkeypatch, lambda ron: current * ron)
    waves = {"time": np.linspace(0, 2 * PERIOD, 2001)}
    waves["v(xcore.gate)"] = np.where((waves["time"] % PERIOD) < 0.3 * PERIOD, 1.5, 0.0)
    windows = [{"start": 0, "stop": PERIOD}, {"start": PERIOD, "stop": 2 * PERIOD}]
    figures, parameters, chord = model.solve(tmp_path, {}, waves, windows, grid, 1.5, OSDI, None)
    conductance = model.conductance(grid, [1.5], chord)[0]
    assert chord == pytest.approx(current / conductance, abs=2 * model.CHORD_TOLERANCE_V)
    assert parameters["duty"] == pytest.approx(0.3, abs=0.002)


def test_on_state_voltage_that_runs_away_fails(tmp_path, monkeypatch):
    grid = fake_model(monkeypatch, lambda ron: 0.05 + 0.2 * math.sin(1e3 * ron))
    waves = {"time": np.linspace(0, 2 * PERIOD, 2001)}
    waves["v(xcore.gate)"] = np.where((waves["time"] % PERIOD) < 0.3 * PERIOD, 1.5, 0.0)
    windows = [{"start": 0, "stop": PERIOD}, {"start": PERIOD, "stop": 2 * PERIOD}]
    with pytest.raises(MeasureError, match="did not settle"):
        model.solve(tmp_path, {}, waves, windows, grid, 1.5, OSDI, None)


# the command
def test_command_without_its_inputs_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, 1.5, 27)
    assert model.command() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def test_command_without_a_temperature_fails(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    signoff_environment(monkeypatch, tmp_path, 1.5)
    assert model.command() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
    assert not (tmp_path / "switch").exists()


def test_on_state_voltage_past_the_table_fails(tmp_path, monkeypatch):
    grid = fake_model(monkeypatch, lambda ron: 5.0)
    waves = {"time": np.linspace(0, 2 * PERIOD, 2001)}
    waves["v(xcore.gate)"] = np.where((waves["time"] % PERIOD) < 0.3 * PERIOD, 1.5, 0.0)
    windows = [{"start": 0, "stop": PERIOD}, {"start": PERIOD, "stop": 2 * PERIOD}]
    with pytest.raises(MeasureError, match="past its conductance table"):
        model.solve(tmp_path, {}, waves, windows, grid, 1.5, OSDI, None)
