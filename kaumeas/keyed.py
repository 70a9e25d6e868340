import sys

import numpy as np

from kaumeas.bench import CARRIER_HZ, PERIOD, main
from kaumeas.select import worst
from kaumeas.spectrum import dbm, harmonic_power
from kaumeas.waves import MeasureError, mean_over, read_wrdata

COLUMNS = ["v(rfout)", "v(xdut.drain)", "v(xdut.xcore.gate)", "i(vdd)", "i(vpa)"]

# EN low with the carrier running, 20 whole periods late in the parked span
PARKED_START = 95 * PERIOD
PARKED_CYCLES = 20

# last 15 ns of each carrier stop, when the stage has had time to rest
STOPS = {"stopped_high": (315e-9, 330e-9), "stopped_low": (515e-9, 530e-9)}


def measure(folder, vdd):
    waves = read_wrdata(folder / "keyed.txt", required=COLUMNS)
    t = waves["time"]
    switch_gate = waves["v(xdut.xcore.gate)"]

    parked = harmonic_power(t, waves["v(rfout)"], CARRIER_HZ, PARKED_START, PARKED_CYCLES)
    parked_span = (t >= PARKED_START) & (t <= PARKED_START + PARKED_CYCLES * PERIOD)
    if not np.any(parked_span):
        raise MeasureError("the record holds no sample of the parked span")
    idle = {}
    gate = {}
    for name, (start, stop) in STOPS.items():
        current = mean_over(t, waves["i(vdd)"] + waves["i(vpa)"], start, stop)
        idle[name] = -1e3 * current
        inside = (t >= start) & (t <= stop)
        gate[name] = 1e3 * float(np.max(switch_gate[inside]))

    return {
        "off_dbm": dbm(parked),
        "vpeak_v": float(np.max(waves["v(xdut.drain)"])),
        "idle_ma": worst(idle, "max")[1],
        "gate_stopped_mv": worst(gate, "max")[1],
        "gate_parked_mv": 1e3 * float(np.max(switch_gate[parked_span])),
    }


if __name__ == "__main__":
    sys.exit(main(measure))
