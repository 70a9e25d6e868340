import os
import subprocess
from pathlib import Path

from kaumeas.waves import MeasureError


def signoff_file(variable):
    value = os.environ.get(variable)
    if not value or not Path(value).is_file():
        raise MeasureError(f"{variable} is {value!r}, not a file")
    return Path(value)


def compose(template, header, netlist, root):
    """A committed deck behind the sign-off's header and netlist, its own includes made absolute."""
    lines = template.splitlines()
    if not lines:
        raise MeasureError("the deck is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            line = f".include {Path(root) / words[1]}"
        body.append(line)
    return [lines[0], f".include {header}", f".include {netlist}"] + body


def run_ngspice(folder, deck):
    """Run one deck in its folder, with its log in run.log there."""
    log = Path(folder) / "run.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise MeasureError(f"ngspice did not start ({error})") from error
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {log}")
    errors = [line for line in log.read_text().splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"ngspice reported: {errors[0].strip()}, see {log}")
