import re
import sys

from kaumeas.bench import main
from kaumeas.envelope import windows_agree
from kaumeas.spectrum import dbm, harmonic_power
from kaumeas.waves import NUMBER, MeasureError, read_wrdata

WINDOW_CYCLES = 20
FIRST_CYCLE = 60
AGREEMENT_DB = 0.05
WORKING_DB = 1.0


def carrier_hz(folder):
    """The carrier frequency as the deck ran it, from its line 'carrier_hz = VALUE'."""
    path = folder / "carrier_hz.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    match = re.fullmatch(r"\s*carrier_hz\s*=\s*(\S+)\s*", path.read_text())
    if not match or not NUMBER.fullmatch(match.group(1)):
        raise MeasureError(f"{path}: no line 'carrier_hz = VALUE'")
    frequency = float(match.group(1))
    if not 0.5e9 < frequency < 2e9:
        raise MeasureError(f"a carrier of {frequency:g} Hz is outside this amplifier's band")
    return frequency


def measure(folder, vdd):
    """Output at the carrier's own frequency, once two 20-period windows agree."""
    frequency = carrier_hz(folder)
    waves = read_wrdata(folder / "carrier.txt", required=["v(rfout)"])
    found = []
    for cycle in (FIRST_CYCLE, FIRST_CYCLE + WINDOW_CYCLES):
        power = harmonic_power(waves["time"], waves["v(rfout)"], frequency, cycle / frequency,
                               WINDOW_CYCLES)
        found.append(dbm(power))
    if not windows_agree(found[0], found[1], AGREEMENT_DB):
        raise MeasureError(f"output is {found[0]:.4g} then {found[1]:.4g} dBm, not within "
                           f"{AGREEMENT_DB} dB, so the run has not settled")
    return {"pout_dbm": found[1]}


def lowest_level(outputs, reference):
    """The lowest carrier level whose output, and every output above it, is within 1 dB of the
    output at the reference level; a level with no output (None) breaks the run."""
    if reference not in outputs or outputs[reference] is None:
        raise MeasureError(f"no output at the reference level {reference}")
    lowest = None
    for level in sorted(outputs, reverse=True):
        value = outputs[level]
        if value is None or outputs[reference] - value > WORKING_DB:
            break
        lowest = level
    return lowest


if __name__ == "__main__":
    sys.exit(main(measure))
