import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract_core, extract_loop, frequency, noise, parameters, quadrature  # noqa: E402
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

# noise estimate at the main operating point, read beside the top of range H
NOISE_ITUNE = 8e-6
NOISE_ITUNES = (8e-6, 32e-6)
NOISE_RANGE_H = 1
NOISE_OFFSET_HZ = 10e3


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
    if blocks_only:
        # the amplitude loop, core transfer and noise along both ranges, for make sweep only
        sections.update(extract_loop.sweep_sections(folder / "blocks", header, netlist, vdd))
    else:
        points = [extract_loop.noise_point(folder / "blocks" / f"noise_{itune * 1e6:g}u", header, netlist, vdd,
                                           itune, NOISE_RANGE_H) for itune in NOISE_ITUNES]
        sections["noise_h" if NOISE_RANGE_H else "noise_l"] = extract_loop.noise_section(points)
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
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        report("blocks_cpu_s", used.ru_utime + used.ru_stime)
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

    # ngspice has no periodic noise analysis, so this figure is an estimate
    print("note: noise_dbc_hz is an estimate from .noise on the opened loop at ITUNE 8 uA, range H, "
          "10 kHz offset", flush=True)
    report("noise_y_pa_rthz", values["noise_h"]["current_y_a"][0] * 1e12)
    report("noise_z_pa_rthz", values["noise_h"]["current_z_a"][0] * 1e12)
    report("noise_32u_dbc_hz", noise.dbc_hz(values, 32e-6, NOISE_RANGE_H, NOISE_OFFSET_HZ))
    report("noise_dbc_hz", noise.dbc_hz(values, NOISE_ITUNE, NOISE_RANGE_H, NOISE_OFFSET_HZ))

    report("freq_err_pct", max(errors))
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime)


if __name__ == "__main__":
    try:
        main("--blocks" in sys.argv[1:])
    except (BenchError, spice.SpiceError, measure.MeasureError, extract_core.ExtractError,
            parameters.ParameterError, frequency.ModelError, noise.NoiseError,
            extract_loop.ParameterError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
