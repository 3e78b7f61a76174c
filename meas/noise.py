# Output noise estimate

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Put the project root on the path so the script runs from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import oprecord, rawfile  # noqa: E402
from meas.oprecord import (RecordError, add_stamp_arguments, check_stamp,  # noqa: E402
                           conditions, fixed, heading, list_table, write_atomic)

CORNERS = ("tt", "ss_cold", "ff_hot")
BOLTZMANN = 1.380649e-23

# Testbench
CORE_PATH = ("xdut", "xcore")
BLOCK_PATHS = {("xdut", "xsleep"): "pb_sleep", ("xdut", "xkick"): "pb_kick"}
SOURCE_RESISTOR = "rsrc"
SOURCE_OHM = 10e3
SCHEMATIC = ROOT / "netlist" / "pb_core.spice"

# Checks
AGREEMENT = 0.01
SWEEP_PAST_BANDWIDTH = 100

# ADC that the buffer drives
FULL_SCALE_V = 1.8
BITS = 10
FINE_BITS = 12

POLY_MODEL = re.compile(r"^sky130_fd_pr__res_\w*_po\w*$", re.IGNORECASE)
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)
SOLVER_LINE = re.compile(r"^Using (.+?) as Direct Linear Solver", re.MULTILINE)
SHOWN_UV = 0.01
EXTRACTED_BLOCK = re.compile(r"^\* (pb_\w+), extracted", re.MULTILINE)
BLOCKS = ("pb_core", "pb_sleep", "pb_kick")


class NoiseError(ValueError):
    """A noise run from which no estimate can be taken."""


@dataclass
class Estimate:
    temperature: float
    bandwidth: float
    start: float
    stop: float
    total: float
    in_band: float
    density_100k: float
    poly: float
    source: float
    extracted: tuple
    groups: dict = field(default_factory=dict)

    def figures(self):
        return {
            "bandwidth_mhz": self.bandwidth / 1e6,
            "noise_uv": self.total * 1e6,
            "noise_bw_uv": self.in_band * 1e6,
            "poly_noise_uv": self.poly * 1e6,
            "rsrc_noise_uv": self.source * 1e6,
        }


def lsb_volts(bits=BITS):
    return FULL_SCALE_V / 2 ** bits


def log_interpolate(frequency, values, at):
    """Return values at the frequency at, straight between points on log-log axes."""
    index = int(np.clip(np.searchsorted(frequency, at), 1, len(frequency) - 1))
    f1, f2 = frequency[index - 1], frequency[index]
    v1, v2 = values[index - 1], values[index]
    if v1 <= 0 or v2 <= 0:
        return v1 + (v2 - v1) * (at - f1) / (f2 - f1)
    return v1 * (v2 / v1) ** (math.log(at / f1) / math.log(f2 / f1))


def band_power(frequency, density, low, high):
    """Return the integral of density squared from low to high in V^2, with the density
    taken as a power law between points, which is exact for white and 1/f noise."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2

    # Check the sweep and the band
    if frequency.ndim != 1 or frequency.size < 2 or power.shape != frequency.shape:
        raise NoiseError("noise sweep needs at least two points and one density a point")
    if not (np.isfinite(frequency).all() and np.isfinite(power).all()):
        raise NoiseError("noise sweep holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise sweep frequencies are not positive and increasing")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    high = min(high, frequency[-1])

    # Cut the sweep to the band
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([log_interpolate(frequency, power, low)], power[inside],
                        [log_interpolate(frequency, power, high)]))

    # Integrate each segment as s1 (f/f1)^a
    f1, f2, s1, s2 = f[:-1], f[1:], s[:-1], s[1:]
    ratio = f2 / f1
    positive = (s1 > 0) & (s2 > 0)
    exponent = np.log(np.where(positive, s2, 1.0) / np.where(positive, s1, 1.0)) / np.log(ratio)
    flat = np.abs(exponent + 1) < 1e-9
    rise = np.where(flat, 1.0, exponent + 1)
    law = np.where(flat, s1 * f1 * np.log(ratio), s1 * f1 / rise * (ratio ** rise - 1))

    # Take a segment that touches zero as a straight line
    segments = np.where(positive, law, (s1 + s2) / 2 * (f2 - f1))
    return float(segments.sum())


def closed_loop_bandwidth(frequency, gain):
    """Return the first frequency where gain falls 3 dB below its value at the sweep start."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    level = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < level)
    if below.size == 0 or below[0] == 0:
        raise NoiseError("the follower gain never falls 3 dB within the sweep")
    index = below[0]
    f1, f2 = frequency[index - 1], frequency[index]
    g1, g2 = math.log(gain[index - 1]), math.log(gain[index])
    return f1 * (f2 / f1) ** ((g1 - math.log(level)) / (g1 - g2))


def generator_totals(names):
    """Return the noise vectors that are a generator's whole, leaving out its parts
    (thermal, 1/f, id and the like) and the output and input sums."""
    vectors = [name for name in names
               if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    known = set(vectors)
    totals = []
    for name in vectors:
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:index] in known for index in cuts):
            totals.append(name)
    return totals


def generator_path(name):
    """Return the instance path of a generator vector, without the device letter."""
    body = re.sub(r"^onoise[._]", "", name.lower())
    parts = body.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return tuple(parts)


def subcircuit_lines(text, name):
    """Return the element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name.lower()
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.split("$")[0].strip())
    return lines


def instances(text, subcircuit="pb_core"):
    """Return (name, nets, model) for every X instance of a subcircuit."""
    found = []
    for line in subcircuit_lines(text, subcircuit):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            continue
        found.append((words[0].lower(), [net.lower() for net in positional[:-1]],
                      positional[-1].lower()))
    return found


def extracted_blocks(cells_text):
    """Return the blocks that a run's cells hold as extracted, in block order."""
    found = set(EXTRACTED_BLOCK.findall(cells_text))
    return tuple(block for block in BLOCKS if block in found)


def simulated_from(drawn):
    """Say which blocks a run simulated from their extracted layouts and which from their
    netlists."""
    def listed(names, view):
        joined = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        return f"{joined} from {'its' if len(names) == 1 else 'their'} {view}{'s' * (len(names) > 1)}"

    netlists = [block for block in BLOCKS if block not in drawn]
    parts = ([listed(list(drawn), "extracted layout")] if drawn else []) + (
        [listed(netlists, "netlist")] if netlists else [])
    return ", and ".join(parts)


def schematic_labels(text, subcircuit="pb_core"):
    """Return {(model, gate, drain and source): device} from a hand-written block."""
    labels = {}
    for name, nets, model in instances(text, subcircuit):
        match = re.fullmatch(r"x(m\w*?\d+)[a-z]*", name)
        if MOS_MODEL.match(model) and match and len(nets) == 4:
            key = (model, nets[1], frozenset((nets[0], nets[2])))
            labels[key] = match.group(1).upper()
        elif POLY_MODEL.match(model) and len(nets) >= 2:
            labels[(model, None, frozenset(nets[:2]))] = name[1:].capitalize()
    return labels


def core_labels(cells, schematic, subcircuit="pb_core"):
    """Return {instance: label} for a simulated block, the core unless named, matched to
    the hand-written devices by their nets, since extraction renumbers the devices."""
    known = schematic_labels(schematic, subcircuit)
    labels = {}
    for name, nets, model in instances(cells, subcircuit):
        if MOS_MODEL.match(model) and len(nets) == 4:
            key = (model, nets[1], frozenset((nets[0], nets[2])))
            labels[name] = known.get(key, "dummies")
        elif POLY_MODEL.match(model) and len(nets) >= 2:
            labels[name] = known.get((model, None, frozenset(nets[:2])), "poly resistor")
    return labels


def poly_instances(cells):
    return [name for name, nets, model in instances(cells) if POLY_MODEL.match(model)]


def group_of(path, labels):
    if path == (SOURCE_RESISTOR,):
        return "source resistor"
    if path[:len(CORE_PATH)] == CORE_PATH and len(path) > len(CORE_PATH):
        return labels.get(path[len(CORE_PATH)], "pb_core, other")
    for prefix, block in BLOCK_PATHS.items():
        if path[:len(prefix)] == prefix:
            return block
    return "testbench"


def read_text(path):
    return oprecord.read_text(path, NoiseError)


def read_log(path):
    """Return the temperature and the corner conditions of the ngspice log, refusing KLU."""
    text = read_text(path)
    temperature = TEMPERATURE_LINE.search(text)
    if not temperature:
        raise NoiseError(f"{path}: no analysis temperature in the log")
    solvers = SOLVER_LINE.findall(text)
    if any("klu" in solver.lower() for solver in solvers):
        raise NoiseError(f"{path}: the noise run used KLU, which breaks .noise")
    try:
        celsius = float(temperature.group(1))
    except ValueError:
        raise NoiseError(f"{path}: cannot parse temperature '{temperature.group(1)}'") from None
    return celsius, conditions(list(enumerate(text.splitlines(), 1)))


def estimate(raw, cells, log, schematic=SCHEMATIC):
    """Return the noise estimate of one run from its raw file, cells and log."""
    celsius, _ = read_log(log)
    cells_text = read_text(cells)
    labels = core_labels(cells_text, read_text(schematic))
    try:
        plot = rawfile.read_raw(raw, ("onoise_spectrum", "inoise_spectrum"))
    except rawfile.RawError as error:
        raise NoiseError(str(error)) from None
    if plot.names[0].lower() != "frequency":
        raise NoiseError(f"{raw}: plot '{plot.name}' is not a noise analysis")
    frequency = np.real(plot.scale)
    output = np.real(plot["onoise_spectrum"])
    source = np.real(plot["inoise_spectrum"])
    if np.any(output < 0) or np.any(source <= 0):
        raise NoiseError(f"{raw}: noise densities are negative or zero")

    # Check that the generators add up to the output noise
    totals = generator_totals(plot.names)
    densities = {name: np.real(plot[name]) for name in totals}
    for name, density in densities.items():
        if np.any(density < 0):
            raise NoiseError(f"{raw}: {name} is negative")
    summed = np.sum([density ** 2 for density in densities.values()], axis=0)
    worst = np.max(np.abs(summed - output ** 2) / output ** 2)
    if worst > AGREEMENT:
        raise NoiseError(f"{raw}: the generators add up to {worst:.1%} away from the "
                         "output noise")

    # Check the follower gain and the source resistor against 4kTR
    gain = output / source
    if abs(gain[0] - 1) > AGREEMENT:
        raise NoiseError(f"{raw}: follower gain at {frequency[0]:g} Hz is {gain[0]:.4f}, not 1")
    source_name = next((name for name in totals if generator_path(name) == (SOURCE_RESISTOR,)),
                       None)
    if source_name is None:
        raise NoiseError(f"{raw}: no noise of the source resistor {SOURCE_RESISTOR}")
    expected = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * SOURCE_OHM)
    seen = densities[source_name][0] / gain[0]
    if abs(seen / expected - 1) > AGREEMENT:
        raise NoiseError(f"{raw}: source resistor gives {seen * 1e9:.3f} nV/rtHz at "
                         f"{frequency[0]:g} Hz, 4kTR gives {expected * 1e9:.3f}")

    # Choose the bands
    bandwidth = closed_loop_bandwidth(frequency, gain)
    stop = frequency[-1]
    if stop < SWEEP_PAST_BANDWIDTH * bandwidth:
        raise NoiseError(f"{raw}: sweep ends at {stop:g} Hz, less than "
                         f"{SWEEP_PAST_BANDWIDTH} times the bandwidth {bandwidth:g} Hz")
    start = frequency[0]

    def rms(density, high=stop):
        return math.sqrt(band_power(frequency, density, start, high))

    # Group the generators, and find the poly resistors of the core
    groups = {}
    for name, density in densities.items():
        group = group_of(generator_path(name), labels)
        groups[group] = groups.get(group, 0.0) + band_power(frequency, density, start, stop)
    poly = poly_instances(cells_text)
    if not poly:
        raise NoiseError(f"{cells}: no poly resistor in pb_core")
    poly_power = 0.0
    for instance in poly:
        owned = [name for name in totals
                 if generator_path(name)[:len(CORE_PATH) + 1] == (*CORE_PATH, instance)]
        power = sum(band_power(frequency, densities[name], start, stop) for name in owned)
        if not owned:
            raise NoiseError(f"{raw}: no noise of the poly resistor {instance} in pb_core")
        if not math.isfinite(power) or power <= 0:
            raise NoiseError(f"{raw}: the poly resistor {instance} in pb_core makes no noise "
                             f"({power:g} V^2)")
        poly_power += power

    return Estimate(
        temperature=celsius, bandwidth=bandwidth, start=start, stop=stop,
        total=rms(output), in_band=rms(output, bandwidth),
        density_100k=float(log_interpolate(frequency, output, 1e5)),
        poly=math.sqrt(poly_power), source=rms(densities[source_name]),
        extracted=extracted_blocks(cells_text),
        groups={name: math.sqrt(power) for name, power in groups.items()})


def record(folder, corners, date, commit):
    """Return the noise record of the corner runs copied into folder."""
    results = []
    for corner in corners:
        run = Path(folder) / corner
        if not run.is_dir():
            raise NoiseError(f"{run}: no run folder for {corner}")
        result = estimate(run / "noise.raw", run / "cells.spice", run / "run.log")
        conditions = read_log(run / "run.log")[1]
        results.append((corner, conditions, result))
        print(f"noise.py: {corner}: {result.total * 1e6:.2f} uV rms to "
              f"{result.stop / 1e9:g} GHz, {result.in_band * 1e6:.2f} uV rms to "
              f"{result.bandwidth / 1e6:.3f} MHz", file=sys.stderr)
    return render(results, date, commit)


def render(results, date, commit):
    lsb, fine_lsb = lsb_volts(), lsb_volts(FINE_BITS)
    extracted = {result.extracted for _, _, result in results}
    if len(extracted) != 1:
        raise NoiseError("the corners simulated different blocks from their layouts")
    simulated = simulated_from(extracted.pop())
    lines = heading("Output noise estimate", "=")
    lines += [
        f"This record was written by ``make noise`` on {date} at commit {commit}, from "
        "``signoff sim signoff/punch_buffer.toml noise`` at each corner. It is generated, "
        "so edit ``meas/noise.py`` rather than this file.", "",
        "The noise testbench holds the follower active with EN high, IN at 1.05 V behind "
        "the 10 kOhm source resistor and 4 pF on OUT, and runs a small-signal noise analysis "
        f"at OUT from {results[0][2].start:g} Hz to "
        f"{results[0][2].stop / 1e9:g} GHz. It simulates {simulated}. The output noise density is integrated "
        "over the whole sweep, which ends more than a hundred times above the closed-loop "
        "-3 dB frequency, and also up to that frequency alone. The -3 dB frequency is where "
        "the gain from the source to OUT, with the source resistor and the load, falls 3 dB "
        "below its low-frequency value. The ADC samples the whole band, so the first "
        "figure is the one that adds to its own noise.", "",
        "These figures are an estimate. ngspice devices make no noise in a transient "
        "analysis, so the noise is not simulated through the wake-up, and the kit gives its "
        "poly resistors no 1/f noise. The ADC reference is not set by the buffer, so the "
        f"figures are referred to the LSB of a {BITS}-bit ADC on an assumed {FULL_SCALE_V:g} V "
        f"full scale, {fixed(lsb * 1e3, 2)} mV, and of a {FINE_BITS}-bit ADC, "
        f"{fixed(fine_lsb * 1e3, 2)} mV.", "",
    ]

    header = ["corner", "-3 dB (MHz)", "to -3 dB (uV rms)", "whole sweep (uV rms)",
              f"whole sweep ({BITS}-bit LSB)", f"whole sweep ({FINE_BITS}-bit LSB)", "100 kHz (nV/rtHz)",
              "poly resistors (uV rms)", "source 10 kOhm (uV rms)"]
    rows = [[corner, fixed(result.bandwidth / 1e6, 3), fixed(result.in_band * 1e6, 2),
             fixed(result.total * 1e6, 2), fixed(result.total / lsb, 4),
             fixed(result.total / fine_lsb, 3),
             fixed(result.density_100k * 1e9, 1), fixed(result.poly * 1e6, 2),
             fixed(result.source * 1e6, 2)]
            for corner, _, result in results]
    lines += list_table(header, rows, "Output noise")

    lines += [
        "The poly resistors of pb_core are Rz of the Miller network and the segments of Rf, "
        "the filter of G7 (``res_high_po_0p35``). Each is found in the extracted core by its "
        "model, whatever number extraction gives it, and the estimate is refused when one "
        "makes no noise. The source resistor belongs to the "
        "sensor, not the buffer, and is listed to show what the buffer adds to it.", "",
        "The tables below split the whole-sweep noise of each corner by device. The devices "
        "of pb_core are named as in its netlist, matched to the extracted devices by their "
        "nets, and the dummies are the row-end devices, whose gates are tied to VSS. Sources below "
        f"{SHOWN_UV:g} uV rms are left out.", ""]

    for corner, conditions, result in results:
        title = f"{corner} ({conditions})" if conditions else corner
        lines += heading(title, "-")
        total_power = result.total ** 2
        ordered = sorted(result.groups.items(), key=lambda item: item[1], reverse=True)
        rows = [[name, fixed(value * 1e6, 2), fixed(100 * value ** 2 / total_power, 1)]
                for name, value in ordered if value * 1e6 >= SHOWN_UV]
        lines += list_table(["source", "uV rms", "share of power (%)"], rows)

    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def run_folder(arguments):
    if arguments.folder:
        return Path(arguments.folder)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="noise.py", description="Estimate the output noise of punch-buffer.")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("measure", help="print the figures of one noise run")
    measure.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    writer = commands.add_parser("record", help="write the noise record of three corners")
    writer.add_argument("folder", help="folder with a copy of each corner's run folder")
    writer.add_argument("record", help="reStructuredText record to write")
    writer.add_argument("--corners", default=" ".join(CORNERS), help="corners, in order")
    add_stamp_arguments(writer)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.command == "measure":
            folder = run_folder(arguments)
            result = estimate(folder / "noise.raw", folder / "cells.spice", folder / "run.log")

            # Report progress on stderr and the figures alone on stdout
            print(f"noise.py: {folder}, {result.temperature:g} C, poly resistor and "
                  "source resistor both make noise", file=sys.stderr)
            for name, value in result.figures().items():
                print(f"{name} = {value:.6g}")
            return 0

        check_stamp(arguments)
        text = record(arguments.folder, arguments.corners.split(), arguments.date,
                      arguments.commit.strip())
        write_atomic(arguments.record, text)
    except (NoiseError, RecordError) as error:
        print(f"noise.py: error: {error}", file=sys.stderr)
        return 1

    print(f"noise.py: wrote {arguments.record}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
