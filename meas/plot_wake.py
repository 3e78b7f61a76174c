# Wake-up figure

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Put the project root on the path so the script runs from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import rawfile, wake  # noqa: E402

ZOOM_BANDS = 10


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="plot_wake.py", description="Plot the wake-up of punch-buffer.")
    parser.add_argument("raw", help="raw file from the wake testbench")
    parser.add_argument("png", help="figure to write")
    parser.add_argument("--title", default="punch-buffer wake-up", help="figure title")
    parser.add_argument("--out", default="v(out)", help="output signal")
    parser.add_argument("--enable", default="v(en)", help="enable signal")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settling band in volts")
    parser.add_argument("--vdd", type=float, help="enable high level in volts (default: its maximum)")
    return parser.parse_args(argv)


def draw(time, enable, out, edge, settled, final, tolerance, title, png):
    microseconds = time * 1e6
    figure, (full, zoom) = plt.subplots(
        2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100, height_ratios=(1, 1))

    # Draw both signals at full scale
    full.plot(microseconds, enable, color="tab:gray", linewidth=1, label="EN")
    full.plot(microseconds, out, color="tab:blue", linewidth=1, label="OUT")
    full.set_ylabel("V")
    full.legend(loc="lower right", fontsize=8)

    # Zoom on the output around its band
    zoom.plot(microseconds, (out - final) * 1e3, color="tab:blue", linewidth=1)
    zoom.axhspan(-tolerance * 1e3, tolerance * 1e3, color="tab:green", alpha=0.25,
                 label=f"±{tolerance * 1e3:g} mV")
    zoom.set_ylim(-ZOOM_BANDS * tolerance * 1e3, ZOOM_BANDS * tolerance * 1e3)
    zoom.set_ylabel("OUT − final (mV)")
    zoom.set_xlabel("time (us)")

    # Mark the edge and the wake-up instant
    for axis in (full, zoom):
        axis.axvline(edge * 1e6, color="tab:gray", linestyle=":", linewidth=1)
        axis.axvline(settled * 1e6, color="tab:red", linestyle="--", linewidth=1)
        axis.grid(alpha=0.3)
    zoom.plot([], [], color="tab:red", linestyle="--",
              label=f"wake {(settled - edge) * 1e6:.3f} us")
    zoom.legend(loc="upper right", fontsize=8)

    full.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        time, enable, out = wake.load(arguments.raw, arguments.out, arguments.enable)
        wake_seconds, edge, final = wake.measure(
            time, enable, out, arguments.tolerance, arguments.vdd)
    except (rawfile.RawError, wake.WakeError) as error:
        print(f"plot_wake.py: error: {error}", file=sys.stderr)
        return 1

    draw(time, enable, out, edge, edge + wake_seconds, final,
         arguments.tolerance, arguments.title, arguments.png)
    print(f"plot_wake.py: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
