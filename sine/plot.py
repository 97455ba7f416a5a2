import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sine.measure import MeasureError, frequency, load_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sine.plot", description="plot V1 and V2 of an osc record")
    parser.add_argument("record", help="wrdata file with v(v1) v(v2) v(vdd)")
    parser.add_argument("image", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        t, v1, v2, vdd, _ = load_wrdata(arguments.record, 4)
        period = 1 / frequency(t, v1)
    except MeasureError as error:
        print(f"sine.plot: {error}", file=sys.stderr)
        return 1

    figure, (whole, detail) = plt.subplots(2, 1, figsize=(7, 5.5))
    whole.plot(t * 1e6, v1, linewidth=0.5, label="V1")
    whole.plot(t * 1e6, v2, linewidth=0.5, label="V2")
    whole.plot(t * 1e6, vdd, linewidth=0.8, color="grey", label="VDD")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("voltage (V)")
    whole.set_title("start-up from a supply ramp")
    whole.legend(loc="upper right", fontsize=8)

    # last three cycles
    last = t >= t[-1] - 3 * period
    detail.plot(t[last] * 1e6, v1[last] * 1e3, label="V1")
    detail.plot(t[last] * 1e6, v2[last] * 1e3, label="V2")
    detail.set_xlabel("time (us)")
    detail.set_ylabel("voltage (mV)")
    detail.set_title(f"settled, {1e-3 / period:.1f} kHz")
    detail.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.image, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
