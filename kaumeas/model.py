import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from kaumeas.aged import check_shift
from kaumeas.bench import CARRIER_HZ, PERIOD, logged_value, main
from kaumeas.deck import compose, run_ngspice, signoff_file
from kaumeas.envelope import duty, windows_agree
from kaumeas.pa import measure_pair
from kaumeas.waves import NUMBER, MeasureError, mean_over, read_wrdata

OSDI = Path("build/model/kauswitchamp.osdi")
BLOCKS = ("switch", "parked", "drive", "network")
PA_DECK = Path("benches/pa.sp")

# the drive run's two settled windows, in carrier cycles, as in the pa bench
DRIVE_WINDOWS = ((60, 20), (80, 20))
DRIVE_AGREEMENT = {"duty": 0.005, "switch_duty": 0.005, "ron_ohm": 0.05}

CHORD_START_V = 0.1
CHORD_TOLERANCE_V = 0.002
CHORD_STEPS = 8

# the compiled model's output nodes and the names they are read under
OUTPUTS = {"pout": "pout_dbm", "eff": "drain_eff_pct", "peak": "peak_v", "von": "drain_on_v",
           "slope": "drain_slope_v", "idc": "idc_a", "vsw": "vsw_v", "psw": "loss_switch_w",
           "pfeed": "loss_feed_w"}

def read_table(path, required):
    """Columns of a wrdata table whose scale need not increase (a dc sweep)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 2 rows of data")
    names = rows[0]
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(names) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}: line {number} is not {len(names)} numbers")
    table = np.array(rows[1:], dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, names.index(name)] for name in required}


def conductance_grid(table):
    """Switch conductance on a grid of drain (chord) and gate voltages."""
    chord = np.round(table["v(chord)"], 6)
    chords = np.unique(chord)
    if chords.size < 2 or chords[0] <= 0:
        raise MeasureError(f"the conductance table has drain voltages {chords.tolist()}")
    gates = None
    rows = []
    for value in chords:
        pick = chord == value
        order = np.argsort(table["v(gate)"][pick])
        gate = table["v(gate)"][pick][order]
        if gates is None:
            gates = gate
        elif gate.shape != gates.shape or np.max(np.abs(gate - gates)) > 1e-6:
            raise MeasureError("the conductance table's gate sweeps differ between drain voltages")
        rows.append(-table["i(vchord)"][pick][order] / value)
    if gates.size < 2 or np.any(np.diff(gates) <= 0):
        raise MeasureError("the conductance table's gate voltages do not increase")
    return chords, gates, np.array(rows)


def conductance(grid, gate, chord):
    """Conductance at each gate voltage, linear between the table's drain voltages."""
    chords, gates, values = grid
    if not math.isfinite(chord) or chord > chords[-1]:
        raise MeasureError(f"drain voltage {chord} V is past the table's {chords[-1]} V")
    gate = np.asarray(gate, dtype=float)
    if np.any(gate > gates[-1]) or np.any(gate < gates[0] - 0.5):
        raise MeasureError(f"gate voltage {gate.max():.3g} V is outside the table")
    # below the table's lowest drain voltage the conductance is the small-signal one
    chord = max(chord, chords[0])
    upper = min(int(np.searchsorted(chords, chord)), chords.size - 1)
    lower = max(upper - 1, 0)
    share = 0.0 if upper == lower else (chord - chords[lower]) / (chords[upper] - chords[lower])
    row = (1 - share) * values[lower] + share * values[upper]
    return np.clip(np.interp(gate, gates, row), 0.0, None)


def equivalent_switch(t, g, start, stop):
    """On-duty and on-resistance of the rectangle with the same mean and mean square conductance."""
    area = mean_over(t, g, start, stop)
    square = mean_over(t, np.asarray(g) ** 2, start, stop)
    if not (area > 0 and square > 0):
        raise MeasureError("the switch never conducts in the window")
    return area * area / square, area / square


def threshold_gate(grid, supply, chord=None):
    """Gate voltage where the on-resistance law 1 / (vg - vth) would reach zero conductance."""
    chord = grid[0][0] if chord is None else chord
    high, low = conductance(grid, [supply, supply - 0.1], chord)
    if not high > low > 0:
        raise MeasureError(f"conductance {low:g} to {high:g} S does not rise with the gate")
    return (high * (supply - 0.1) - low * supply) / (high - low)


def drive_figures(folder, vdd):
    """Threshold duty, driver power and gate record of the core into a plain load."""
    waves = read_wrdata(folder / "drive.txt", required=("v(xcore.gate)", "i(vdd)"))
    vth = logged_value(folder, "vth_v")
    windows = []
    for first, cycles in DRIVE_WINDOWS:
        start = first * PERIOD
        stop = start + cycles * PERIOD
        windows.append({
            "duty": duty(waves["time"], waves["v(xcore.gate)"], vth, CARRIER_HZ, start, cycles),
            "driver_mw": -1e3 * vdd * mean_over(waves["time"], waves["i(vdd)"], start, stop),
            "start": start, "stop": stop,
        })
    if not windows_agree(windows[0]["duty"], windows[1]["duty"], DRIVE_AGREEMENT["duty"]):
        raise MeasureError(f"the drive run's duty is {windows[0]['duty']:.4f} then "
                           f"{windows[1]['duty']:.4f}, so it has not settled")
    if windows[1]["driver_mw"] <= 0:
        raise MeasureError("the driver draws no power from vdd")
    return waves, windows


def effective_switch(waves, windows, grid, chord):
    """Equivalent on-duty and on-resistance in both windows, which must agree."""
    t = waves["time"]
    g = conductance(grid, waves["v(xcore.gate)"], chord)
    fits = [equivalent_switch(t, g, window["start"], window["stop"]) for window in windows]
    for name, index in (("switch_duty", 0), ("ron_ohm", 1)):
        if not windows_agree(fits[0][index], fits[1][index], DRIVE_AGREEMENT[name]):
            raise MeasureError(f"{name} is {fits[0][index]:.4g} then {fits[1][index]:.4g} "
                               f"in the drive run's two windows")
    return fits[1]


def model_deck(parameters, osdi, supply, header=None, temperature=None):
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = ["kauswitchamp model at one operating point"]
    if header is not None:
        lines.append(f".include {header}")
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [f"vsupply vdd 0 {supply:.9g}",
              "nmodel vdd " + " ".join(OUTPUTS) + " fitted",
              f".model fitted kauswitchamp {card}",
              ".control",
              "set numdgt=10",
              f"pre_osdi {osdi}",
              "op"]
    for node, name in OUTPUTS.items():
        lines += [f"let {name} = v({node})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def evaluate(folder, parameters, supply, osdi, header=None, temperature=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.sp").write_text(model_deck(parameters, osdi, supply, header, temperature))
    run_ngspice(folder, "model.sp")
    figures = {name: logged_value(folder, name) for name in OUTPUTS.values()}
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError(f"the model gave {figures}")
    return figures


def solve(folder, network, waves, windows, grid, supply, osdi, header):
    """The model with the switch fitted at its own on-state drain voltage, by secant steps."""
    chords = grid[0]
    chord = CHORD_START_V
    last = None
    for step in range(CHORD_STEPS):
        switch_duty, ron = effective_switch(waves, windows, grid, chord)
        parameters = dict(network, duty=switch_duty, ron=ron)
        figures = evaluate(folder / f"step{step}", parameters, supply, osdi, header)
        miss = figures["vsw_v"] - chord
        if abs(miss) < CHORD_TOLERANCE_V:
            return figures, parameters, chord
        following = figures["vsw_v"]
        if last is not None and miss != last[1]:
            following = chord - miss * (chord - last[0]) / (miss - last[1])
        last = (chord, miss)
        if following > chords[-1]:
            raise MeasureError(f"the switch's on-state voltage heads for {following:.3g} V, past "
                               f"its conductance table's {chords[-1]:g} V")
        chord = max(following, chords[0])
    raise MeasureError(f"the switch's on-state voltage did not settle in {CHORD_STEPS} steps")


def network_parameters(folder, parked):
    rfeed = logged_value(folder, "rfeed_ohm")
    lfeed = 1e-9 * logged_value(folder, "lfeed_nh")
    rload = logged_value(folder, "rload_ohm")
    gain = logged_value(folder, "gain")
    # the drain pad is on the board side of the core, so it adds to the core's own shunt
    cshunt = 1e-12 * (logged_value(parked, "cshunt_pf") + logged_value(folder, "cpad_pf"))
    if not (lfeed > 0 and rfeed >= 0 and rload > 0 and 0 < gain <= 1 and cshunt > 0):
        raise MeasureError(f"network lfeed {lfeed}, rfeed {rfeed}, rload {rload}, gain {gain}, "
                           f"shunt {cshunt} are not a passive class-E load")
    return {"freq": CARRIER_HZ, "lfeed": lfeed, "rfeed": rfeed, "cshunt": cshunt, "rload": rload,
            "xseries": logged_value(folder, "xseries_ohm"), "gain": gain}


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def simulate(folder, vdd):
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    root = Path.cwd()
    osdi = root / OSDI
    if not osdi.is_file():
        raise MeasureError(f"{osdi}: compiled model not found (make model)")
    temperature = corner_temperature()

    # block runs
    for block in BLOCKS:
        run_deck(folder / block, root / "model" / f"{block}.sp", header, netlist, root)
    switch_folder = folder / "switch"
    check_shift(logged_value(switch_folder, "vth_rise_pct"), logged_value(switch_folder, "sat_cut_pct"))
    columns = ("v(gate)", "v(chord)", "i(vchord)")
    fresh = conductance_grid(read_table(switch_folder / "fresh.txt", columns))
    aged = conductance_grid(read_table(switch_folder / "aged.txt", columns))
    network = network_parameters(folder / "network", folder / "parked")
    waves, windows = drive_figures(folder / "drive", vdd)
    laws = {"tref": temperature, "vref": vdd, "ron_texp": logged_value(switch_folder, "ron_texp"),
            "ron_vth": threshold_gate(fresh, vdd)}

    # the model, fresh and with the aged switch under the same gate
    model, parameters, chord = solve(folder / "fresh", dict(network, **laws), waves, windows, fresh,
                                     vdd, osdi, header)
    aged_model, aged_parameters, _ = solve(folder / "aged", dict(network, **laws), waves, windows,
                                           aged, vdd, osdi, header)

    # the fitted cards, for the sweep and the datasheet's curves outside the sign-off
    (folder / "fitted.json").write_text(json.dumps(
        {"supply": vdd, "temperature": temperature, "fresh": parameters, "aged": aged_parameters},
        indent=1) + "\n")

    # the transistors
    pa_folder = folder / "pa"
    run_deck(pa_folder, root / PA_DECK, header, netlist, root)
    transistors = measure_pair(pa_folder / "pa.txt", vdd, logged_value(pa_folder, "vth_v"))

    driver_w = 1e-3 * windows[1]["driver_mw"]
    delivered = 1e-3 * 10 ** (model["pout_dbm"] / 10)
    supply_w = vdd * model["idc_a"]
    return {
        "err_db": abs(model["pout_dbm"] - transistors["pout_dbm"]),
        "pout_dbm": model["pout_dbm"],
        "drain_eff_pct": model["drain_eff_pct"],
        "aged_loss_db": model["pout_dbm"] - aged_model["pout_dbm"],
        "transistor_pout_dbm": transistors["pout_dbm"],
        "transistor_drain_eff_pct": transistors["drain_eff_pct"],
        "pae_pct": 100 * delivered / (supply_w + driver_w),
        "peak_v": model["peak_v"],
        "drain_on_v": model["drain_on_v"],
        "loss_switch_mw": 1e3 * model["loss_switch_w"],
        "loss_feed_mw": 1e3 * model["loss_feed_w"],
        "duty": parameters["duty"],
        "threshold_duty": windows[1]["duty"],
        "ron_ohm": parameters["ron"],
        "switch_drain_v": chord,
        "cshunt_pf": 1e12 * network["cshunt"],
        "lfeed_nh": 1e9 * network["lfeed"],
        "rload_ohm": network["rload"],
        "xseries_ohm": network["xseries"],
        "network_gain": network["gain"],
        "driver_mw": windows[1]["driver_mw"],
    }


def run_deck(folder, template, header, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = compose(template.read_text(), header, netlist, root)
    except OSError as error:
        raise MeasureError(str(error)) from error
    (folder / template.name).write_text("\n".join(lines) + "\n")
    run_ngspice(folder, template.name)


def command():
    return main(simulate)


if __name__ == "__main__":
    sys.exit(command())
