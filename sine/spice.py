import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "piazza_sine.spice"

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"undefined parameter|unable to open|is not a valid", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


class SpiceError(Exception):
    pass


def deck(source, header, netlist, parameters, includes=(TOP,)):
    """A committed deck with signoff's models and cells in place of its own .include and .lib lines."""
    lines = Path(source).read_text().splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    body += [f'.include "{path}"' for path in includes]
    for line in lines[1:]:
        if re.match(r"\s*\.(lib|include)\b", line, re.I):
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line)

    # the last .param wins, so these follow the deck's defaults
    if parameters:
        body.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    body.append(".end")
    return "\n".join(body) + "\n"


def run(folder, name, text):
    """Runs one deck in its own folder and returns its log, raising on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    log_path = folder / (Path(name).stem + ".log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed in {folder}: {found.group(0).strip() if found else f'exit {done.returncode}'}")
    return log


def figures(log, names):
    """The named figures that a deck echoed as 'name = number', each exactly once and finite."""
    found = {}
    for name, word in FIGURE.findall(log):
        if name in names:
            if name in found:
                raise SpiceError(f"{name} printed twice")
            try:
                value = float(word)
            except ValueError:
                raise SpiceError(f"{name} = {word} is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SpiceError(f"{name} = {word} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found
