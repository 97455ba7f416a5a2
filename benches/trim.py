import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sine import measure  # noqa: E402

DECK = ROOT / "benches" / "tune.sp"

# typical tuning law of range H, f = F_REF (I / I_REF) ** EXPONENT, and range L a quarter of it
F_REF = 690e3
I_REF = 8e-6
EXPONENT = 0.55
ITUNE_MIN = 0.5e-6
ITUNE_MAX = 32e-6
CYCLES = 250

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"undefined parameter|unable to open|is not a valid", re.I | re.M)


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise RunError(f"SIGNOFF_{name} is not set")
    return value


def deck(header, netlist, parameters):
    lines = DECK.read_text().splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "cells" / "piazza_sine.spice"}"']
    for line in lines[1:]:
        if re.match(r"\s*\.(lib|include)\b", line, re.I):
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line)

    # the last .param wins, so these follow the deck's defaults
    body.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    body.append(".end")
    return "\n".join(body) + "\n"


def simulate(folder, header, netlist, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tune.sp").write_text(deck(header, netlist, parameters))
    record = folder / "tune.txt"
    record.unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "tune.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        raise RunError(f"ngspice failed in {folder}: {found.group(0).strip() if found else f'exit {done.returncode}'}")
    return measure.load_wrdata(record, 2)


def law(f_target, range_h):
    scale = 1.0 if range_h else 0.25
    return I_REF * (f_target / (F_REF * scale)) ** (1 / EXPONENT)


def search(f_target, range_h, vdd, points):
    header = Path(environment("HEADER"))
    netlist = Path(environment("NETLIST"))
    folder = Path(environment("DIR"))

    # seed from the tuning law, then one correction from the measured frequency
    itune = law(f_target, range_h)
    for step in range(2):
        itune = min(max(itune, ITUNE_MIN), ITUNE_MAX)
        # the first run only finds the frequency, so it takes the coarse step
        parameters = {"vdd": vdd, "itune": itune, "range_h": range_h, "f_target": f_target,
                      "cycles": CYCLES, "points": points if step else 100}
        t, v1, v2 = simulate(folder / f"step{step}", header, netlist, parameters)
        rate = measure.frequency(t, v1)
        print(f"step{step}_itune_ua = {itune * 1e6:.6g}", flush=True)
        print(f"step{step}_f_khz = {rate / 1e3:.6g}", flush=True)
        if step == 0:
            itune *= (f_target / rate) ** (1 / EXPONENT)
    return itune, rate, t, v1, v2


def main(argv):
    if len(argv) != 2 or argv[1] not in ("quad", "thd"):
        print("usage: python3 benches/trim.py quad|thd", file=sys.stderr)
        return 2
    try:
        f_target = float(environment("F_TARGET"))
        range_h = int(float(environment("RANGE_H")))
        vdd = float(environment("VDD"))
        points = 400 if argv[1] == "thd" else 100
        itune, rate, t, v1, v2 = search(f_target, range_h, vdd, points)
        print(f"itune_ua = {itune * 1e6:.6g}")
        print(f"f_khz = {rate / 1e3:.6g}")
        print(f"f_err_pct = {100 * (rate / f_target - 1):.6g}")
        first = measure.amplitude(t, v1)
        second = measure.amplitude(t, v2)
        print(f"v1_mv = {first * 1e3:.6g}")
        if argv[1] == "quad":
            lead = measure.phase(t, v1, v2)
            print(f"phase_deg = {lead:.6g}")
            print(f"phase_err_deg = {abs(lead - 90):.6g}")
            print(f"ratio = {first / second:.6g}")
        else:
            print(f"thd_pct = {measure.thd(t, v1):.6g}")
    except (RunError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
