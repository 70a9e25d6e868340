import sys

from kaumeas.bench import logged_value, main
from kaumeas.pa import measure_pair
from kaumeas.waves import MeasureError

VTH_RISE_PCT = (2.3, 2.7)
SAT_CUT_PCT = (8.5, 9.5)


def measure(folder, vdd):
    rise = logged_value(folder, "vth_rise_pct")
    cut = logged_value(folder, "sat_cut_pct")
    if not VTH_RISE_PCT[0] <= rise <= VTH_RISE_PCT[1]:
        raise MeasureError(f"the copy's threshold rose {rise}%, outside {VTH_RISE_PCT}")
    if not SAT_CUT_PCT[0] <= cut <= SAT_CUT_PCT[1]:
        raise MeasureError(f"the copy's saturation current fell {cut}%, outside {SAT_CUT_PCT}")

    devices = logged_value(folder, "aged_devices")
    spread = logged_value(folder, "mulu0_spread")
    if devices < 1 or spread > 1e-6:
        raise MeasureError(f"the mobility cut reached {devices:g} switch devices with a spread "
                           f"of {spread:g}, so the aged run is not the calibrated copy")

    fresh = measure_pair(folder / "fresh.txt", vdd)
    aged = measure_pair(folder / "aged.txt", vdd)
    return {
        "loss_db": fresh["pout_dbm"] - aged["pout_dbm"],
        "fresh_dbm": fresh["pout_dbm"],
        "aged_dbm": aged["pout_dbm"],
        "vth_rise_pct": rise,
        "sat_cut_pct": cut,
    }


if __name__ == "__main__":
    sys.exit(main(measure))
