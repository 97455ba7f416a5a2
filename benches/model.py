import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract_core, frequency, parameters, quadrature  # noqa: E402
from sine import measure, spice  # noqa: E402

OSCILLATOR = ROOT / "benches" / "model" / "oscillator.sp"

# transistor points: both ends of range H and one point of range L
POINTS = [("h_low", 0.5e-6, 1), ("h_high", 32e-6, 1), ("l_mid", 8e-6, 0)]

# Each run starts from rest and stops before the amplitude has fully settled, so the model is
# evaluated at the amplitudes that the run reaches over the cycles it is measured on.
CYCLES = 100
POINTS_PER_CYCLE = 40
MEASURED_CYCLES = 10

QUADRATURE_HZ = 800e3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def oscillator(folder, header, netlist, vdd, itune, range_h):
    """Frequency and the Y and Z amplitudes of the whole macro over its last cycles."""
    values = {"vdd": vdd, "itune": itune, "range_h": range_h, "cycles": CYCLES, "points": POINTS_PER_CYCLE}
    spice.run(folder, "oscillator.sp", spice.deck(OSCILLATOR, header, netlist, values))
    t, _, y, z = measure.load_wrdata(Path(folder) / "oscillator.txt", 3)
    return (measure.frequency(t, y, MEASURED_CYCLES), measure.amplitude(t, y, MEASURED_CYCLES),
            measure.amplitude(t, z, MEASURED_CYCLES))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(blocks_only):
    header = environment("HEADER")
    netlist = environment("NETLIST")
    folder = Path(environment("DIR"))
    vdd = float(environment("VDD"))

    # block benches and the parameter file
    sections = extract_core.extract(folder / "blocks", header, netlist, vdd)
    values = {"corner": environment("CORNER"), "vdd": vdd, **sections}
    parameters.write(folder / "parameters.json", values)
    values = parameters.read(folder / "parameters.json")

    # a few block figures, to see the parameter file at a glance
    at = frequency.core(values, 8e-6, 2 * math.pi * 690e3)
    report("rx_8u_kohm", at["rx_ohm"] / 1e3)
    report("gm_8u_us", at["gm_s"] * 1e6)
    report("c1_h_pf", frequency.bank(values, 1, 2 * math.pi * 690e3)["c1"] * 1e12)
    report("c1_l_pf", frequency.bank(values, 0, 2 * math.pi * 172e3)["c1"] * 1e12)
    if blocks_only:
        return

    # model against the whole oscillator
    errors = []
    for name, itune, range_h in POINTS:
        rate, amplitude_y, amplitude_z = oscillator(folder / f"oscillator_{name}", header, netlist, vdd,
                                                    itune, range_h)
        w_small, _ = frequency.w0(values, itune, range_h)
        w, g = frequency.w0(values, itune, range_h, amplitude_y, amplitude_z)
        model_rate = w / (2 * math.pi)
        error = 100 * (model_rate / rate - 1)
        errors.append(abs(error))
        report(f"{name}_f_khz", rate / 1e3)
        report(f"{name}_model_f_khz", model_rate / 1e3)
        report(f"{name}_small_f_khz", w_small / 2 / math.pi / 1e3)
        report(f"{name}_err_pct", error)
        report(f"{name}_y_mv", amplitude_y * 1e3)
        report(f"{name}_z_mv", amplitude_z * 1e3)
        report(f"{name}_loop_g_us", g * 1e6)

    # quadrature where the phase row is judged, at the amplitude that the loop sets
    amplitude_y = vdd / 18
    itune = frequency.itune_for(values, QUADRATURE_HZ, 1, amplitude_y)
    point = quadrature.at(values, itune, 1, amplitude_y)
    report("quad_itune_ua", itune * 1e6)
    report("quad_phase_err_deg", point["phase_err_deg"])
    report("quad_ratio", point["ratio"])

    report("freq_err_pct", max(errors))
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    try:
        main("--blocks" in sys.argv[1:])
    except (BenchError, spice.SpiceError, measure.MeasureError, extract_core.ExtractError,
            parameters.ParameterError, frequency.ModelError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
