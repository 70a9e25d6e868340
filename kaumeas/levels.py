import sys
from pathlib import Path

from kaumeas.carrier import lowest_level
from kaumeas.runs import printed, run
from kaumeas.waves import MeasureError

CONFIG = "benches/carrier.toml"
FOLDER = Path("build/carrier")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEVELS_VPP = (0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8)
REFERENCE_VPP = 0.8
FREQUENCIES_HZ = (863e6, 900e6, 928e6)


def sweep(corner, name, values):
    """Output of the carrier bench at one corner for each value of one parameter; None where the
    bench gave no figure."""
    log = FOLDER / f"{corner}_{name}.log"
    listed = ",".join(f"{value:g}" for value in values)
    # signoff sim exits non-zero when a level gives no figure, which is an answer here, so the
    # log's lines count: a level with no line at all fails in printed()
    run(["signoff", "sim", CONFIG, "carrier", "--corner", corner, "--at", f"{name}={listed}",
         "--out", str(FOLDER / f"{corner}_{name}"), "-j", "8"], log, check=False)
    text = log.read_text()
    return {value: printed(text, "carrier", corner, {name: value}).get("pout_dbm") for value in values}


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    print("corner lowest_vpp " + " ".join(f"pout_{value:g}vpp" for value in LEVELS_VPP) + " "
          + " ".join(f"pout_{value / 1e6:g}mhz" for value in FREQUENCIES_HZ))
    for corner in CORNERS:
        levels = sweep(corner, "carrier_vpp", LEVELS_VPP)
        bands = sweep(corner, "carrier_hz", FREQUENCIES_HZ)
        lowest = lowest_level(levels, REFERENCE_VPP)
        cells = [corner, "none" if lowest is None else f"{lowest:g}"]
        cells += ["-" if levels[value] is None else f"{levels[value]:.2f}" for value in LEVELS_VPP]
        cells += ["-" if bands[value] is None else f"{bands[value]:.2f}" for value in FREQUENCIES_HZ]
        print(" ".join(cells), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"make carrier failed: {error}", file=sys.stderr)
        sys.exit(1)
