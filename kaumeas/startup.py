import sys

from kaumeas.bench import CARRIER_HZ, main
from kaumeas.envelope import settle_ns
from kaumeas.spectrum import cycle_powers
from kaumeas.waves import MeasureError, read_wrdata

EN_RISE = 20e-9


def measure(folder, vdd):
    waves = read_wrdata(folder / "startup.txt", required=["v(rfout)"])
    t = waves["time"]
    times, values = cycle_powers(t, waves["v(rfout)"], CARRIER_HZ, t[0], t[-1])
    settle = settle_ns(times, values, EN_RISE)
    if settle is None:
        raise MeasureError("the output never settled at 8 dBm or more within 0.1 dB")
    return {"settle_ns": settle, "settled_dbm": float(values[-1])}


if __name__ == "__main__":
    sys.exit(main(measure))
