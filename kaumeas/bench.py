import os
import re
import sys
from pathlib import Path

from kaumeas.select import figure_line
from kaumeas.waves import MeasureError

CARRIER_HZ = 900e6
PERIOD = 1 / CARRIER_HZ
LOAD_OHM = 50.0


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"{path}: run folder not found")
    return path


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        volts = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not 1.0 < volts < 2.0:
        raise MeasureError(f"SIGNOFF_VDD = {volts} V is outside any supply of this amplifier")
    return volts


def logged_value(folder, name):
    """One 'name = number' line that the deck echoed into run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: file not found")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    found = [m.group(1) for m in map(pattern.match, log.read_text().splitlines()) if m]
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines give {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {name} = {found[0]} is not a number") from None


def emit(figures):
    lines = [figure_line(name, value) for name, value in figures.items()]
    print("\n".join(lines))


def main(measure):
    """Print the figures of measure(folder, vdd), or nothing and exit 1."""
    try:
        figures = measure(run_dir(), supply_volts())
        emit(figures)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
