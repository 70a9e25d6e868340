import sys

import numpy as np

from kaumeas.bench import CARRIER_HZ, LOAD_OHM, PERIOD, main
from kaumeas.envelope import windows_agree
from kaumeas.select import worst
from kaumeas.spectrum import dbm, harmonic_power
from kaumeas.waves import MeasureError, mean_over, read_wrdata, window

COLUMNS = ["v(rfout)", "v(xdut.drain)", "v(vdd)", "v(vss)", "i(vsupply)", "i(vpa)"]
WINDOW_CYCLES = 20
POUT_AGREEMENT_DB = 0.05

# first cycle of each level's two settled windows, and of the stopped window
LEVELS = {"0p8": 60, "0p4": 140}
STOPPED_CYCLE = 250


class Unsettled(MeasureError):
    pass


def level_figures(waves, first_cycle):
    """Output and second harmonic of the later of two 20-period windows, once both agree."""
    t = waves["time"]
    found = []
    for cycle in (first_cycle, first_cycle + WINDOW_CYCLES):
        start = cycle * PERIOD
        fundamental = harmonic_power(t, waves["v(rfout)"], CARRIER_HZ, start, WINDOW_CYCLES)
        second = harmonic_power(t, waves["v(rfout)"], CARRIER_HZ, start, WINDOW_CYCLES, harmonic=2)
        found.append((dbm(fundamental), dbm(second) - dbm(fundamental)))
    (first, _), (pout, h2) = found
    if not windows_agree(first, pout, POUT_AGREEMENT_DB):
        raise Unsettled(f"output is {first:.4g} then {pout:.4g} dBm from cycle {first_cycle}, "
                           f"not within {POUT_AGREEMENT_DB} dB, so the level has not settled")
    return pout, h2


def measure(folder, vdd):
    waves = read_wrdata(folder / "package.txt", required=COLUMNS)
    t = waves["time"]

    # from the first window to the end of the stop
    start = LEVELS["0p8"] * PERIOD
    stop = (STOPPED_CYCLE + WINDOW_CYCLES) * PERIOD
    inside = window(t, start, stop)
    die_supply = waves["v(vdd)"][inside] - waves["v(vss)"][inside]
    drain = waves["v(xdut.drain)"][inside] - waves["v(vss)"][inside]

    # every frequency counts with the carrier stopped, not the carrier's alone
    quiet = STOPPED_CYCLE * PERIOD
    stopped = mean_over(t, waves["v(rfout)"] ** 2, quiet, stop) / LOAD_OHM
    figures = {
        "vpeak_v": float(np.max(drain)),
        "ripple_mv": 1e3 * float(np.max(die_supply) - np.min(die_supply)),
        "stopped_dbm": dbm(stopped),
    }

    # the peak, ripple and stop stand whether or not a level settles, the 0.8 vpp figures once that
    # level settles, and the figures that compare both levels only when both settle
    try:
        pout, high_h2 = level_figures(waves, LEVELS["0p8"])
    except Unsettled as error:
        print(f"no output figures: {error}", file=sys.stderr)
        return figures

    settled = (LEVELS["0p8"] + WINDOW_CYCLES) * PERIOD
    settled_end = settled + WINDOW_CYCLES * PERIOD
    vdd_power = -vdd * mean_over(t, waves["i(vsupply)"], settled, settled_end)
    pa_power = -vdd * mean_over(t, waves["i(vpa)"], settled, settled_end)
    if vdd_power <= 0 or pa_power <= 0:
        raise MeasureError(f"supply power is not positive (vdd {vdd_power}, vdd_pa {pa_power})")
    figures.update({
        "pout_dbm": pout,
        "drain_eff_pct": 100 * 1e-3 * 10 ** (pout / 10) / pa_power,
        "supply_mw": 1e3 * (vdd_power + pa_power),
    })

    try:
        low, low_h2 = level_figures(waves, LEVELS["0p4"])
    except Unsettled as error:
        print(f"no 0.4 vpp figures: {error}", file=sys.stderr)
        return figures
    figures.update({
        "pout_0p4_dbm": low,
        "drive_loss_db": pout - low,
        "h2_dbc": worst({"0p8": high_h2, "0p4": low_h2}, "max")[1],
    })
    return figures

if __name__ == "__main__":
    sys.exit(main(measure))
