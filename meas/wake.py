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

# OUT at rest before the enable edge, and the window of VPRE's charge after it, in seconds
REST_WINDOW = 100e-9
REST_LEAD = 5e-9
CHARGE_WINDOW = 2e-6

# Settling band of the 12-bit mode, half an LSB of 0.44 mV
FINE_TOLERANCE = 0.22e-3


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


def falling_edge(time, signal, threshold, after):
    """Return the first instant signal falls through threshold after the instant after."""
    above = signal[:-1] > threshold
    below = signal[1:] <= threshold
    crossings = np.flatnonzero(above & below & (time[1:] > after))
    if crossings.size == 0:
        raise WakeError(f"KICK never falls through {threshold:.4g} V after the enable edge")
    index = crossings[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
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


def checked(time, *signals):
    """Return the record as float arrays, refusing one that cannot be measured."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise WakeError("record needs at least two points")
    if any(signal.shape != time.shape for signal in signals):
        raise WakeError("time and signals differ in length")
    if not all(np.isfinite(array).all() for array in (time, *signals)):
        raise WakeError("record holds values that are not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WakeError("time does not increase")
    return time, *signals


def measure(time, enable, out, tolerance=1e-3, vdd=None):
    """Return (wake time, edge instant, final value) in seconds and volts."""
    time, enable, out = checked(time, enable, out)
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


def overshoot(time, enable, out, tolerance=1e-3, vdd=None):
    """Return (wake time, overshoot): OUT's greatest distance past its final value after the
    edge, on the side away from its level at the edge, zero if it never passes it."""
    wake, edge, final = measure(time, enable, out, tolerance, vdd)
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    after = out[time > edge]
    start = np.interp(edge, time, out)
    beyond = after.max() - final if final >= start else final - after.min()
    return wake, max(beyond, 0.0)


def span(time, signal, start, stop):
    """Return the samples of signal from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))


def rest_level(time, out, edge, tolerance):
    """Return OUT just before the enable edge, refusing an OUT that still moves there."""
    start, stop = edge - REST_LEAD - REST_WINDOW, edge - REST_LEAD
    if start < time[0]:
        raise WakeError(f"record starts less than {(REST_LEAD + REST_WINDOW) * 1e9:.4g} ns "
                        f"before the enable edge, so OUT cannot be seen at rest")
    window = span(time, out, start, stop)
    movement = window.max() - window.min()
    if movement > tolerance:
        raise WakeError(f"OUT moves {movement * 1e3:.4g} mV just before the enable edge, "
                        f"so the sleep is too short for it to rest at VPRE")
    return window[-1]


def rise(time, out, start, stop, level):
    """Return OUT's greatest height above level from start to stop, zero if it stays below."""
    return max(span(time, out, start, stop).max() - level, 0.0)


def excursion(time, out, start, bounds):
    """Return OUT's largest distance outside the band between bounds from start on."""
    first = np.searchsorted(time, start, side="right")
    after = np.concatenate(([np.interp(start, time, out)], out[first:]))
    low, high = min(bounds), max(bounds)
    return max(after.max() - high, low - after.min(), 0.0)


def peak_charge(time, current, start, stop):
    """Return the largest magnitude of the running integral of current from start to stop."""
    if start < time[0] or stop > time[-1]:
        raise WakeError(f"record from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not "
                        f"cover the charge window {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside],
                             [np.interp(stop, time, current)]))
    running = np.cumsum(np.diff(instants) * (values[1:] + values[:-1]) / 2)
    return float(np.abs(running).max()) if running.size else 0.0


def release(time, enable, out, kick, current, tolerance=1e-3, vdd=None):
    """Return OUT's rise during KICK, its excursion after KICK and VPRE's charge after the edge.

    The result is a dict of the rise and the excursion in volts, the charge in coulombs, OUT's
    rest level before the edge, its final value, the edge and KICK end instants, and the wake-up
    times to within tolerance and to within the 12-bit band.
    """
    time, enable, out, kick, current = checked(time, enable, out, kick, current)
    wake, edge, final = measure(time, enable, out, tolerance, vdd)
    if vdd is None:
        vdd = enable.max()
    kick_end = falling_edge(time, kick, vdd / 2, edge)
    rest = rest_level(time, out, edge, tolerance)
    fine = measure(time, enable, out, min(tolerance, FINE_TOLERANCE), vdd)[0]
    return {
        "rise": rise(time, out, edge, kick_end, rest),
        "excursion": excursion(time, out, kick_end, (rest, final)),
        "charge": peak_charge(time, current, edge, edge + CHARGE_WINDOW),
        "rest": rest, "final": final, "edge": edge, "kick_end": kick_end, "wake": wake,
        "wake_fine": fine,
    }


def load_signals(path, names):
    """Return time and the named vectors of a transient analysis in a raw file."""
    plot = rawfile.read_raw(path, names)
    if plot.names[0].lower() != "time":
        raise WakeError(f"{path}: plot '{plot.name}' is not a transient analysis")
    return (plot.scale, *(plot[name] for name in names))


def load(path, out_name, enable_name):
    """Return time, enable and output vectors from a raw file."""
    time, out, enable = load_signals(path, (out_name, enable_name))
    return time, enable, out


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="wake.py", description="Measure the wake-up time of punch-buffer.")
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/wake.raw)")
    parser.add_argument("--out", default="v(out)", help="output signal")
    parser.add_argument("--enable", default="v(en)", help="enable signal")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settling band in volts")
    parser.add_argument("--vdd", type=float, help="enable high level in volts (default: its maximum)")
    parser.add_argument("--kick", default="v(xdut.kick)", help="KICK signal")
    parser.add_argument("--vpre-current", default="i(vpre)", help="current of the VPRE pin's ammeter")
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
        names = (arguments.enable, arguments.out, arguments.kick, arguments.vpre_current)
        time, enable, out, kick, current = load_signals(path, names)
        figures = release(time, enable, out, kick, current, arguments.tolerance, arguments.vdd)
    except (rawfile.RawError, WakeError) as error:
        print(f"wake.py: error: {error}", file=sys.stderr)
        return 1

    # Report progress on stderr and the figures alone on stdout
    print(f"wake.py: {path}, {time.size} points, edge {figures['edge'] * 1e6:.6f} us, "
          f"KICK end {figures['kick_end'] * 1e6:.6f} us, rest {figures['rest']:.6f} V, "
          f"final {figures['final']:.6f} V", file=sys.stderr)
    print(f"wake_us = {figures['wake'] * 1e6:.6f}")
    print(f"wake_fine_us = {figures['wake_fine'] * 1e6:.6f}")
    print(f"kick_rise_mv = {figures['rise'] * 1e3:.6f}")
    print(f"excursion_mv = {figures['excursion'] * 1e3:.6f}")
    print(f"vpre_charge_pc = {figures['charge'] * 1e12:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
