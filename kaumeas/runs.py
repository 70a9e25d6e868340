import math
import subprocess

from kaumeas.waves import MeasureError


def run(command, log, cwd=".", check=True):
    """One command outside the sign-off, its output in log; a non-zero exit fails unless check is
    false, for a command whose log is read line by line instead."""
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, check=False)
    if check and done.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")


def printed(log_text, bench, corner, conditions=None):
    """Figures that signoff sim printed for a bench at a corner with exactly these --at conditions."""
    conditions = conditions or {}
    for line in log_text.splitlines():
        head, _, tail = line.partition(": ")
        words = head.split()
        if len(words) < 2 or words[:2] != [bench, corner] or not tail:
            continue
        found_conditions = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if set(found_conditions) != set(conditions) or not all(
                math.isclose(float(found_conditions[key]), value) for key, value in conditions.items()):
            continue
        found = {}
        for item in tail.split(", "):
            name, _, text = item.partition("=")
            try:
                found[name.strip()] = float(text)
            except ValueError:
                continue
        return found
    where = " ".join(f"{key}={value:g}" for key, value in conditions.items())
    raise MeasureError(f"no {bench} line at {corner} {where} in the log".replace("  ", " "))
