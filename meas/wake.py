# Wake-up time extractor

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Put the project root on the path so the script runs from any folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import rawfile  # noqa: E402

# Fractions of the record span
FINAL_WINDOW = 0.01
SETTLE_WINDOW = 0.10


class WakeError(ValueError):
    """A record from which no wake-up time can be taken."""


def rising_edge(time, enable, threshold):
    """Return the first instant enable rises through threshold."""
    below = enable[:-1] < threshold
    above = enable[1:] >= threshold
    crossings = np.flatnonzero(below & above)
    if crossings.size == 0:
        raise WakeError(f"enable never rises through {threshold:.4g} V")
    index = crossings[0]
    fraction = (threshold - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def final_value(time, out, tolerance):
    """Return the settled output and refuse one that still moves."""
    span = time[-1] - time[0]

    # Check the movement over the last part of the record
    tail = out[time >= time[-1] - SETTLE_WINDOW * span]
    movement = tail.max() - tail.min()
    if movement > tolerance:
        raise WakeError(f"output never settles: it moves {movement * 1e3:.4g} mV "
                        f"over the last {SETTLE_WINDOW:.0%} of the record")

    # Average a short window at the end
    return out[time >= time[-1] - FINAL_WINDOW * span].mean()


def measure(time, enable, out, tolerance=1e-3, vdd=None):
    """Return (wake time, edge instant, final value) in seconds and volts."""
    time, enable, out = (np.asarray(array, dtype=float) for array in (time, enable, out))

    # Check the record
    if time.ndim != 1 or time.size < 2:
        raise WakeError("record needs at least two points")
    if enable.shape != time.shape or out.shape != time.shape:
        raise WakeError("time, enable and output differ in length")
    if not all(np.isfinite(array).all() for array in (time, enable, out)):
        raise WakeError("record holds values that are not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WakeError("time does not increase")
    if tolerance <= 0:
        raise WakeError("tolerance must be positive")

    # Find the enable edge
    if vdd is None:
        vdd = enable.max()
    edge = rising_edge(time, enable, vdd / 2)
    span = time[-1] - time[0]
    if edge >= time[-1] - SETTLE_WINDOW * span:
        raise WakeError(f"enable edge at {edge * 1e6:.4g} us is too close to the "
                        f"end of the record to judge settling")
    final = final_value(time, out, tolerance)

    # Start the search at the edge itself
    first = np.searchsorted(time, edge, side="right")
    after_time = np.concatenate(([edge], time[first:]))
    after_out = np.concatenate(([np.interp(edge, time, out)], out[first:]))
    outside = np.abs(after_out - final) > tolerance
    if not outside.any():
        return 0.0, edge, final
    last = np.flatnonzero(outside)[-1]
    if last == after_out.size - 1:
        raise WakeError("output is outside the band at the end of the record")

    # Interpolate the exit through the band edge on the side it left from
    level = final + np.sign(after_out[last] - final) * tolerance
    fraction = (after_out[last] - level) / (after_out[last] - after_out[last + 1])
    settled = after_time[last] + fraction * (after_time[last + 1] - after_time[last])
    return settled - edge, edge, final


def wake_time(time, enable, out, tolerance=1e-3, vdd=None):
    """Return the wake-up time in seconds."""
    return measure(time, enable, out, tolerance, vdd)[0]


def load(path, out_name, enable_name):
    """Return time, enable and output vectors from a raw file."""
    plot = rawfile.read_raw(path, (out_name, enable_name))
    if plot.names[0].lower() != "time":
        raise WakeError(f"{path}: plot '{plot.name}' is not a transient analysis")
    return plot.scale, plot[enable_name], plot[out_name]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="wake.py", description="Measure the wake-up time of punch-buffer.")
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/wake.raw)")
    parser.add_argument("--out", default="v(out)", help="output signal")
    parser.add_argument("--enable", default="v(en)", help="enable signal")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settling band in volts")
    parser.add_argument("--vdd", type=float, help="enable high level in volts (default: its maximum)")
    return parser.parse_args(argv)


def raw_path(arguments):
    if arguments.raw:
        return Path(arguments.raw)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WakeError("no --raw given and SIGNOFF_DIR is not set")
    return Path(folder) / "wake.raw"


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        path = raw_path(arguments)
        time, enable, out = load(path, arguments.out, arguments.enable)
        wake, edge, final = measure(time, enable, out, arguments.tolerance, arguments.vdd)
    except (rawfile.RawError, WakeError) as error:
        print(f"wake.py: error: {error}", file=sys.stderr)
        return 1

    # Report progress on stderr and the figure alone on stdout
    print(f"wake.py: {path}, {time.size} points, edge {edge * 1e6:.6f} us, "
          f"final {final:.6f} V", file=sys.stderr)
    print(f"wake_us = {wake * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
