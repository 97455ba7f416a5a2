import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract_loop, frequency, parameters, settling  # noqa: E402
from sine import measure  # noqa: E402

CYCLES = 300


def transistor(record):
    """cycles90, overshoot, cycles_settle and the per-cycle envelope of V1 from an osc bench record."""
    t, v1, v2, vdd, _ = measure.load_wrdata(record, 4)
    final = measure.amplitude(t, v1)
    start = t[np.argmax(vdd >= 0.01 * vdd[-1])]
    rate = measure.frequency(t, v1)
    amplitudes, middles = measure.envelope(t, v1)
    return {
        "cycles90": measure.cycles90(t, v1, start, final),
        "overshoot": max(measure.overshoot(t, v1, final), measure.overshoot(t, v2, measure.amplitude(t, v2))),
        "cycles_settle": measure.cycles_settle(t, v1, start, final),
        "final_v": final,
        "envelope": (np.asarray((middles - start) * rate), np.asarray(amplitudes)),
    }


def shape_error(model_envelope, record_envelope):
    """Root-mean-square difference of the two envelopes, each over its own final value, where both exist."""
    cycles, amplitudes = record_envelope
    model_cycles = np.arange(len(model_envelope)) + 0.5
    inside = (cycles >= model_cycles[0]) & (cycles <= model_cycles[-1])
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("the record and the model share fewer than 10 cycles")
    model_values = np.interp(cycles[inside], model_cycles, model_envelope) / np.mean(model_envelope[-20:])
    record_values = amplitudes[inside] / np.mean(amplitudes[-20:])
    return float(np.sqrt(np.mean((model_values - record_values) ** 2)))


def main():
    parser = argparse.ArgumentParser(description="settling of the model against osc bench records")
    parser.add_argument("parameters", help="parameter file of the model_blocks bench at one corner")
    parser.add_argument("records", nargs="+", help="ITUNE,RANGE_H,osc.txt of the same corner")
    arguments = parser.parse_args()
    values = parameters.read(Path(arguments.parameters))
    points = extract_loop.loop_points(values)

    print("| ITUNE | range | cycles90 model | cycles90 transistor | settle model | settle transistor "
          "| overshoot model | overshoot transistor | V1 model mV | V1 transistor mV | envelope rms |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for entry in arguments.records:
        itune, range_h, record = entry.split(",", 2)
        itune, range_h = float(itune), int(float(range_h))
        angular, _, _ = frequency.settled(values, itune, range_h, values["vdd"] / 18)
        model = settling.figures(points, itune, range_h, CYCLES, angular)
        measured = transistor(record)
        shape = shape_error(settling.envelope(points, itune, range_h, CYCLES, angular), measured["envelope"])
        print(f"| {itune * 1e6:g} uA | {'H' if range_h else 'L'} | {model['cycles90']:.1f} | {measured['cycles90']:.1f} "
              f"| {model['cycles_settle']:.1f} | {measured['cycles_settle']:.1f} | {model['overshoot']:.3f} "
              f"| {measured['overshoot']:.3f} | {model['final_v'] * 1e3:.1f} | {measured['final_v'] * 1e3:.1f} "
              f"| {shape:.3f} |")


if __name__ == "__main__":
    try:
        main()
    except (settling.ModelError, measure.MeasureError, parameters.ParameterError, frequency.ModelError,
            extract_loop.ParameterError) as error:
        print(f"compare_settling: {error}", file=sys.stderr)
        sys.exit(1)
