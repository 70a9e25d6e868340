import sys

import numpy as np

from kaumeas.bench import CARRIER_HZ, PERIOD, logged_value, main
from kaumeas.envelope import duty, edge_time, pulse_widths
from kaumeas.select import worst
from kaumeas.waves import MeasureError, mean_over, read_wrdata

COLUMNS = ["v(gate)", "v(gate_high)", "v(gate_rest)", "i(vdriver)"]

# settled cycles before the stop, after the servo's start-up of about 20 ns,
# the stop itself, and the restart
STEADY = (30 * PERIOD, 6)
STOP = (70e-9, 90e-9)
RESTART = (90e-9, 94e-9)


def measure(folder, vdd):
    waves = read_wrdata(folder / "driver.txt", required=COLUMNS)
    t = waves["time"]
    gate = waves["v(gate)"]
    threshold = logged_value(folder, "vth_v")
    start, cycles = STEADY
    stop = start + cycles * PERIOD

    steady = pulse_widths(t, gate, threshold, start, stop)
    first = pulse_widths(t, gate, threshold, *RESTART)
    if len(steady) < cycles - 1 or not first:
        raise MeasureError(f"{len(steady)} settled pulses and {len(first)} after the restart, "
                           f"expected at least {cycles - 1} and one")

    inside = (t >= STOP[0]) & (t <= STOP[1])
    static = {name: 1e3 * float(np.max(waves[f"v({name})"][inside]))
              for name in ("gate", "gate_high", "gate_rest")}
    supply = -vdd * mean_over(t, waves["i(vdriver)"], start, stop)
    if supply <= 0:
        raise MeasureError(f"driver supply power {supply} is not positive")

    return {
        "duty": duty(t, gate, threshold, CARRIER_HZ, start, cycles),
        "fall_ps": 1e12 * edge_time(t, gate, 0.2 * vdd, 0.8 * vdd, start, stop, rising=False),
        "rise_ps": 1e12 * edge_time(t, gate, 0.2 * vdd, 0.8 * vdd, start, stop, rising=True),
        "power_mw": 1e3 * supply,
        "steady_pulse_ps": 1e12 * float(np.mean(steady)),
        "first_pulse_ps": 1e12 * first[0],
        "gate_static_mv": worst(static, "max")[1],
    }


if __name__ == "__main__":
    sys.exit(main(measure))
