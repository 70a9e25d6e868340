import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def _number(text, line):
    # magic writes a large junction area in kilo (as=2.02819k), and nothing else with a scale
    kilo = text.endswith("k")
    try:
        return float(text[:-1] if kilo else text) * (1e3 if kilo else 1.0)
    except ValueError:
        raise NetlistError(f"'{text}' in '{line}' is not a plain number") from None


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _device(line):
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) != 5 or not MOS.fullmatch(names[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = _number(value, line)
    missing = [key for key in SUMMED + ("l",) if key not in parameters]
    if missing:
        raise NetlistError(f"'{line}' lacks {', '.join(missing)}")
    return words[0], names[:4], names[4], parameters


def merge(text):
    """One device for each set of parallel fingers; every other line is kept as it is."""
    out = []
    groups = {}
    for line in _logical_lines(text):
        device = line.split()[0].lower().startswith("x") if line.strip() else False
        parsed = _device(line) if device else None
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        count = parameters.pop("m", 1.0) * parameters.pop("mult", 1.0)
        fingers = parameters.pop("nf", 1.0) * count
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, parameters["l"])
        if drain != first:
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        if key not in groups:
            groups[key] = {"name": name, "nf": 0.0, **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]
        group["nf"] += fingers
        for item in SUMMED:
            group[item] += count * parameters[item]

    lines = []
    for entry in out:
        if isinstance(entry, tuple):
            model, gate, bulk, drain, source, length = entry
            group = groups[entry]
            sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
            lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                         f"l={length:.6g} nf={group['nf']:.0f}")
        else:
            lines.append(entry)
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text = source.read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* parallel fingers merged from the extracted netlist by "
                      "layout/merge_fingers.py\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
