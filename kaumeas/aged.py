import re
import sys
from pathlib import Path

from kaumeas.bench import logged_value, main
from kaumeas.deck import compose, run_ngspice, signoff_file
from kaumeas.pa import measure_pair
from kaumeas.waves import MeasureError

VTH_RISE_PCT = (2.3, 2.7)
SAT_CUT_PCT = (8.5, 9.5)

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
TOP = "kauswitchamp"
SWITCH_WIDTH_UM = 2400.0
WIDTH_TOLERANCE = 0.005
DECK = Path("benches/aged.sp")
TOP_NETLIST = Path("circuits/kauswitchamp.spice")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_number(text):
    match = _NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def spice_lines(text):
    """Logical lines, lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text):
    """Instance lines of each subcircuit, as token lists."""
    found = {}
    current = None
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"'{line}' names no subcircuit")
            current = found.setdefault(tokens[1], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current.append(tokens)
    return found


def _instance(tokens):
    words = [token for token in tokens[1:] if "=" not in token]
    if not words:
        raise MeasureError(f"instance {tokens[0]} has no subcircuit name")
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return words[-1], parameters


def switch_devices(text, top=TOP):
    """Paths below the top instance and widths in um of every thick-oxide nfet."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(cell, prefix, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {cell} nests more than 20 deep")
        for tokens in cells[cell]:
            name, parameters = _instance(tokens)
            path = f"{prefix}{tokens[0]}"
            if name == MODEL:
                if "w" not in parameters:
                    raise MeasureError(f"device {path} has no width")
                width = spice_number(parameters["w"])
                for key in ("m", "mult"):
                    width *= spice_number(parameters.get(key, "1"))
                devices.append((path, width))
            elif name in cells:
                walk(name, f"{path}.", depth + 1)

    walk(top, "", 0)
    return devices


def check_width(devices, expected=SWITCH_WIDTH_UM):
    total = sum(width for _, width in devices)
    if abs(total - expected) > WIDTH_TOLERANCE * expected:
        raise MeasureError(f"{len(devices)} {MODEL} devices add up to {total:g} um, not the "
                           f"switch's {expected:g} um, so the aged shift would miss part of it")
    return total


def write_deck(template, header, netlist, root, devices):
    lines = compose(template, header, netlist, root)
    body = []
    for line in lines:
        body.append(line)
        if line.strip().lower() == ".control":
            paths = [path for path, _ in devices]
            body.append("set switch_devices = ( " + paths[0] if paths else "set switch_devices = (")
            for start in range(1, len(paths), 6):
                body.append("+ " + " ".join(paths[start:start + 6]))
            body.append("+ )")
    if not any(line.startswith("set switch_devices") for line in body):
        raise MeasureError("the aged deck has no .control section")
    return "\n".join(body) + "\n"


def check_shift(rise, cut):
    """The copy's threshold rise and saturation-current cut must be the specified shift."""
    if not VTH_RISE_PCT[0] <= rise <= VTH_RISE_PCT[1]:
        raise MeasureError(f"the copy's threshold rose {rise}%, outside {VTH_RISE_PCT}")
    if not SAT_CUT_PCT[0] <= cut <= SAT_CUT_PCT[1]:
        raise MeasureError(f"the copy's saturation current fell {cut}%, outside {SAT_CUT_PCT}")


def measure(folder, vdd, devices):
    rise = logged_value(folder, "vth_rise_pct")
    cut = logged_value(folder, "sat_cut_pct")
    check_shift(rise, cut)

    altered = logged_value(folder, "aged_devices")
    spread = logged_value(folder, "mulu0_spread")
    if altered != devices or devices < 1 or spread > 1e-6:
        raise MeasureError(f"the mobility cut reached {altered:g} of {devices} switch devices "
                           f"with a spread of {spread:g}, so the aged run is not the calibrated copy")

    fresh = measure_pair(folder / "fresh.txt", vdd)
    aged = measure_pair(folder / "aged.txt", vdd)
    return {
        "loss_db": fresh["pout_dbm"] - aged["pout_dbm"],
        "fresh_dbm": fresh["pout_dbm"],
        "aged_dbm": aged["pout_dbm"],
        "vth_rise_pct": rise,
        "sat_cut_pct": cut,
    }


def simulate(folder, vdd):
    """Write the aged deck for the netlist that the sign-off gives, run it and measure it."""
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    root = Path.cwd()
    try:
        text = netlist.read_text() + "\n" + (root / TOP_NETLIST).read_text()
        devices = switch_devices(text)
        check_width(devices)
        deck = write_deck((root / DECK).read_text(), header, netlist, root, devices)
        (folder / "aged.sp").write_text(deck)
    except OSError as error:
        raise MeasureError(str(error)) from error
    run_ngspice(folder, "aged.sp")
    return measure(folder, vdd, len(devices))


def command():
    return main(simulate)


if __name__ == "__main__":
    sys.exit(command())
