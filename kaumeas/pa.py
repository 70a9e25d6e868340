import sys

import numpy as np

from kaumeas.bench import CARRIER_HZ, LOAD_OHM, PERIOD, logged_value, main
from kaumeas.envelope import duty, edge_time, turn_on_voltage, windows_agree
from kaumeas.spectrum import dbm, harmonic_power
from kaumeas.waves import MeasureError, mean_over, read_wrdata

WINDOW_CYCLES = 20
FIRST_CYCLE = 60
AGREEMENT = {"pout_dbm": 0.05, "duty": 0.005, "vpeak_v": 0.020, "drain_on_v": 0.02, "gate_fall_ps": 3.0}

NETWORK = "xdut.xboard"
COILS = {"feed": "rfeed", "series": "rseries", "trap": "rtrap", "match": "rmatch"}
COLUMNS = ["v(rfout)", "v(rfin)", "v(carrier)", "v(xdut.drain)", "v(xdut.xcore.gate)", "i(vdd)",
           "i(vpa)", f"@r.{NETWORK}.rfeed[i]", f"@r.{NETWORK}.rseries[i]"] + \
          [f"@r.{NETWORK}.{name}[p]" for name in COILS.values()]


def _window(waves, start, vdd, threshold=None):
    t = waves["time"]
    stop = start + WINDOW_CYCLES * PERIOD
    inside = (t >= start) & (t <= stop)

    fundamental = harmonic_power(t, waves["v(rfout)"], CARRIER_HZ, start, WINDOW_CYCLES)
    second = harmonic_power(t, waves["v(rfout)"], CARRIER_HZ, start, WINDOW_CYCLES, harmonic=2)

    # supply currents flow out of the sources' positive pins, so they read negative
    vdd_power = -vdd * mean_over(t, waves["i(vdd)"], start, stop)
    pa_power = -vdd * mean_over(t, waves["i(vpa)"], start, stop)
    if vdd_power <= 0 or pa_power <= 0:
        raise MeasureError(f"supply power is not positive (vdd {vdd_power}, vdd_pa {pa_power})")

    source_current = (waves["v(carrier)"] - waves["v(rfin)"]) / LOAD_OHM
    drive_power = mean_over(t, source_current * waves["v(rfin)"], start, stop)

    losses = {name: mean_over(t, waves[f"@r.{NETWORK}.{resistor}[p]"], start, stop)
              for name, resistor in COILS.items()}
    # the shunt and series capacitors are lossless, so the rest of vdd_pa's power is the switch's
    switch_loss = pa_power - fundamental - sum(losses.values())
    switch_current = waves[f"@r.{NETWORK}.rfeed[i]"] - waves[f"@r.{NETWORK}.rseries[i]"]

    figures = {
        "pout_dbm": dbm(fundamental),
        "drain_eff_pct": 100 * fundamental / pa_power,
        "pae_pct": 100 * (fundamental - drive_power) / (vdd_power + pa_power),
        "vpeak_v": float(np.max(waves["v(xdut.drain)"][inside])),
        "h2_dbc": dbm(second) - dbm(fundamental),
        "supply_mw": 1e3 * (vdd_power + pa_power),
        "switch_peak_ma": 1e3 * float(np.max(switch_current[inside])),
        "vdd_mw": 1e3 * vdd_power,
        "vdd_pa_mw": 1e3 * pa_power,
        "loss_switch_mw": 1e3 * switch_loss,
    }
    figures.update({f"loss_{name}_mw": 1e3 * value for name, value in losses.items()})
    gate = waves["v(xdut.xcore.gate)"]
    figures["gate_fall_ps"] = 1e12 * edge_time(t, gate, 0.2 * vdd, 0.8 * vdd, start, stop, False)
    figures["gate_rise_ps"] = 1e12 * edge_time(t, gate, 0.2 * vdd, 0.8 * vdd, start, stop, True)
    if threshold is not None:
        figures["duty"] = duty(t, gate, threshold, CARRIER_HZ, start, WINDOW_CYCLES)
        figures["drain_on_v"] = turn_on_voltage(t, gate, waves["v(xdut.drain)"], threshold,
                                                CARRIER_HZ, start, WINDOW_CYCLES)
    return figures


def measure_pair(path, vdd, threshold=None):
    """Figures of the second of two 20-period windows, once both agree."""
    waves = read_wrdata(path, required=COLUMNS)
    first = _window(waves, FIRST_CYCLE * PERIOD, vdd, threshold)
    second = _window(waves, (FIRST_CYCLE + WINDOW_CYCLES) * PERIOD, vdd, threshold)
    for name, tolerance in AGREEMENT.items():
        if name not in second:
            continue
        if not windows_agree(first[name], second[name], tolerance):
            raise MeasureError(f"{name} is {first[name]:.4g} then {second[name]:.4g} in the two "
                               f"windows, not within {tolerance}, so the run has not settled")
    return second


def measure(folder, vdd):
    return measure_pair(folder / "pa.txt", vdd, logged_value(folder, "vth_v"))


if __name__ == "__main__":
    sys.exit(main(measure))
