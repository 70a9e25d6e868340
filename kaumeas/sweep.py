import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import least_squares

from kaumeas.bench import CARRIER_HZ
from kaumeas.model import OSDI, evaluate
from kaumeas.runs import printed, run
from kaumeas.waves import MeasureError

OMEGA = 2 * math.pi * CARRIER_HZ
CONFIG = "signoff/kauswitchamp.toml"
FOLDER = Path("build/sweep")
DESIGN_DUTY = 0.3
DESIGN_FEED_NH = 5.25
COIL_Q = 15.0

# from a small feed near resonance with the shunt up to a choke
FEEDS_NH = [4.0, 4.25, 4.5, 4.75, 5.25, 6.0, 7.0, 8.5, 10.0, 13.0, 18.0, 27.0, 45.0, 90.0, 250.0]
CHECK_FEEDS_NH = [4.5, 5.25, 7.0]

# kit mim capacitance at nominal: 2 fF/um2 on the drawn width and length plus 0.15 um
MIM_FF_PER_UM2 = 2.0
MIM_GROW_UM = 0.15
SWITCH_MIM_UM = 27.4
SWITCH_MIM_UNITS = 2
SERIES_NH = 31.8
BOND_WIRE = 1e-9

FIT_CORNERS = ("tt", "ss_hot")
PEAK_SUPPLY = 1.65


def fit(corner):
    """The model bench at one corner, whose fitted cards the sweep reuses."""
    out = FOLDER / f"fit_{corner}"
    run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(out),
         "-j", "1"], FOLDER / f"fit_{corner}.log")
    path = out / "spec" / "model" / corner / "fitted.json"
    if not path.is_file():
        raise MeasureError(f"{path}: the model bench left no fitted cards")
    return json.loads(path.read_text())


def tune(lfeed, rload, guess, folder):
    """Shunt capacitance and series reactance for zero voltage and slope at turn-on."""
    base = {"freq": CARRIER_HZ, "lfeed": lfeed, "rload": rload, "duty": DESIGN_DUTY, "ron": 0.0}
    count = [0]

    def miss(x):
        count[0] += 1
        card = dict(base, cshunt=x[0] / (OMEGA * rload), xseries=x[1] * rload)
        figures = evaluate(folder / f"tune{count[0]}", card, 1.0, OSDI.resolve())
        return [figures["drain_on_v"], figures["drain_slope_v"]]

    found = least_squares(miss, guess, bounds=([0.05, -3.0], [20.0, 5.0]), xtol=1e-10, ftol=1e-10)
    if max(abs(value) for value in found.fun) > 1e-3:
        raise MeasureError(f"no tuned network at {1e9 * lfeed:g} nH (turn-on voltage and slope "
                           f"{found.fun[0]:.3g}, {found.fun[1]:.3g})")
    return found.x[0], found.x[1]


def card(fitted, lfeed, wcr, xr):
    parameters = dict(fitted)
    rload = parameters["rload"]
    parameters.update(lfeed=lfeed, rfeed=OMEGA * lfeed / COIL_Q, cshunt=wcr / (OMEGA * rload),
                      xseries=xr * rload)
    return parameters


def point(lfeed, wcr, xr, fits, folder):
    osdi = OSDI.resolve()
    typical = fits["tt"]
    hot = fits["ss_hot"]
    fresh = evaluate(folder / "tt", card(typical["fresh"], lfeed, wcr, xr), typical["supply"], osdi,
                     temperature=typical["temperature"])
    high = evaluate(folder / "tt_high", card(typical["fresh"], lfeed, wcr, xr), PEAK_SUPPLY, osdi,
                    temperature=typical["temperature"])
    hot_fresh = evaluate(folder / "hot", card(hot["fresh"], lfeed, wcr, xr), hot["supply"], osdi,
                         temperature=hot["temperature"])
    hot_aged = evaluate(folder / "hot_aged", card(hot["aged"], lfeed, wcr, xr), hot["supply"], osdi,
                        temperature=hot["temperature"])
    return {
        "lfeed_nh": 1e9 * lfeed,
        "q": 1 / math.sqrt(OMEGA * lfeed * wcr / typical["fresh"]["rload"]),
        "wl_over_r": OMEGA * lfeed / typical["fresh"]["rload"],
        "wcr": wcr,
        "x_over_r": xr,
        "cshunt_pf": 1e12 * wcr / (OMEGA * typical["fresh"]["rload"]),
        "pout_dbm": fresh["pout_dbm"],
        "drain_eff_pct": fresh["drain_eff_pct"],
        "peak_v": fresh["peak_v"],
        "peak_165_v": high["peak_v"],
        "drain_on_v": fresh["drain_on_v"],
        "aged_loss_db": hot_fresh["pout_dbm"] - hot_aged["pout_dbm"],
    }


def mim_width(capacitance):
    """Drawn side of each of the switch's square MIM units for a total capacitance."""
    per_unit = capacitance / SWITCH_MIM_UNITS / (MIM_FF_PER_UM2 * 1e-15)
    return math.sqrt(per_unit) - MIM_GROW_UM if per_unit > 0 else float("nan")


def check(row, typical, index):
    """The model bench on block schematics with the feed, shunt MIM and series coil retuned."""
    copy = FOLDER / f"check_{index}"
    subprocess.run(["rm", "-rf", str(copy)], check=True)
    copy.mkdir(parents=True)
    # the working tree's own files, as a fault's copy would have them
    files = subprocess.run(["git", "ls-files", "-z"], capture_output=True, check=True).stdout
    packed = subprocess.run(["tar", "--null", "-T", "-", "-c"], input=files, capture_output=True,
                            check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(copy)], input=packed, check=True)
    (copy / "build").mkdir()
    subprocess.run(["cp", "-r", "build/merged", "build/model", str(copy / "build")], check=True)

    # the shunt that is not the MIM, on the schematic at typical, stays
    old_mim = SWITCH_MIM_UNITS * MIM_FF_PER_UM2 * 1e-15 * (SWITCH_MIM_UM + MIM_GROW_UM) ** 2
    rest = typical["schematic_cshunt"] - old_mim
    width = mim_width(1e-12 * row["cshunt_pf"] - rest)
    if not width >= 2.0:
        return {"lfeed_nh": row["lfeed_nh"], "note": "the tuned shunt is below the switch's own"}

    lfeed = 1e-9 * row["lfeed_nh"]
    series = 1e-9 * SERIES_NH + (row["x_over_r"] * typical["fresh"]["rload"]
                                 - typical["fresh"]["xseries"]) / OMEGA
    switch = copy / "circuits/kau_switch.spice"
    text = switch.read_text().replace(f"w={SWITCH_MIM_UM} l={SWITCH_MIM_UM}", f"w={width:.2f} l={width:.2f}")
    switch.write_text(text)
    # the board's coils, each less the bond wire that counts in its total
    board = copy / "circuits/kau_board.spice"
    lines = []
    for line in board.read_text().splitlines():
        words = line.split()
        if words and words[0] == "lfeed":
            line = f"lfeed vdd_pa feed_loss {1e9 * (lfeed - BOND_WIRE):.4g}n"
        elif words and words[0] == "rfeed":
            line = f"rfeed feed_loss feed_wire {OMEGA * lfeed / COIL_Q:.4g}"
        elif words and words[0] == "lseries":
            line = f"lseries series_wire series_loss {1e9 * (series - BOND_WIRE):.4g}n"
        elif words and words[0] == "rseries":
            line = f"rseries series_loss match {OMEGA * series / COIL_Q:.4g}"
        lines.append(line)
    board.write_text("\n".join(lines) + "\n")

    run(["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0", "--schematic",
         "--out", "build/sim", "-j", "1"], copy / "model.log", cwd=copy)
    figures = printed((copy / "model.log").read_text(), "model", "tt")
    if "err_db" not in figures:
        raise MeasureError(f"the check at {row['lfeed_nh']} nH printed no err_db, see {copy}/model.log")
    return {"lfeed_nh": row["lfeed_nh"], "mim_um": width, "series_nh": 1e9 * series,
            "model_pout_dbm": figures["pout_dbm"], "transistor_pout_dbm": figures["transistor_pout_dbm"],
            "err_db": figures["err_db"], "model_eff_pct": figures["drain_eff_pct"],
            "transistor_eff_pct": figures["transistor_drain_eff_pct"], "note": ""}


def write_csv(path, rows):
    names = list(dict.fromkeys(name for row in rows for name in row))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def schematic_shunt():
    """The whole drain capacitance of the core schematic with the switch parked, at typical."""
    out = FOLDER / "parked_schematic"
    run(["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0", "--schematic",
         "--out", str(out), "-j", "1"], FOLDER / "parked_schematic.log")
    log = out / "spec" / "model" / "tt" / "parked" / "run.log"
    for line in log.read_text().splitlines():
        if line.startswith("cshunt_pf = "):
            return 1e-12 * float(line.split("=")[1])
    raise MeasureError(f"{log}: no cshunt_pf")


def sweep():
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        fits = dict(zip(FIT_CORNERS, pool.map(fit, FIT_CORNERS)))
        shunt = pool.submit(schematic_shunt)
        typical = dict(fits["tt"], schematic_cshunt=shunt.result())
    rload = fits["tt"]["fresh"]["rload"]

    # retune from the design feed outwards, each point starting from its neighbour
    design = FEEDS_NH.index(DESIGN_FEED_NH)
    tuned = {}
    for order in (FEEDS_NH[design:], FEEDS_NH[design::-1]):
        guess = (2.5, 0.18)
        for feed in order:
            try:
                guess = tune(1e-9 * feed, rload, guess, FOLDER / f"tune_{feed:g}")
            except MeasureError as error:
                print(f"{feed:g} nH: {error}", file=sys.stderr)
                break
            tuned[feed] = guess

    rows = [point(1e-9 * feed, wcr, xr, fits, FOLDER / f"point_{feed:g}")
            for feed, (wcr, xr) in sorted(tuned.items())]
    write_csv(FOLDER / "sweep.csv", rows)

    checks_rows = [row for row in rows if any(abs(row["lfeed_nh"] - feed) < 1e-9 for feed in CHECK_FEEDS_NH)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        checks = list(pool.map(lambda item: check(item[1], typical, item[0]), enumerate(checks_rows)))
    write_csv(FOLDER / "checks.csv", checks)

    print("lfeed_nh q wl/r wcr x/r cshunt_pf pout_dbm eff_pct peak_v peak_165_v aged_loss_db")
    for row in rows:
        print(" ".join(f"{row[name]:.4g}" for name in ("lfeed_nh", "q", "wl_over_r", "wcr", "x_over_r",
                                                        "cshunt_pf", "pout_dbm", "drain_eff_pct",
                                                        "peak_v", "peak_165_v", "aged_loss_db")))
    print("check lfeed_nh model_dbm transistor_dbm err_db note")
    for row in checks:
        print(row["lfeed_nh"], row.get("model_pout_dbm", ""), row.get("transistor_pout_dbm", ""),
              row.get("err_db", ""), row["note"])


if __name__ == "__main__":
    try:
        sweep()
    except MeasureError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
