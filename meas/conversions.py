# Duty-cycled conversions of the fitted model

import argparse
import csv
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Put the project root on the path so the script runs from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import rawfile  # noqa: E402
from meas.crossrecord import parse_figures, read_corners  # noqa: E402
from meas.modelbench import BenchError, run_deck  # noqa: E402
from meas.oprecord import (RecordError, add_stamp_arguments, check_stamp, finite_number,  # noqa: E402
                           fixed, heading, list_table, write_atomic)

DECK = ROOT / "bench" / "model" / "conversions.spice"
SETTLED_DECK = ROOT / "bench" / "model" / "settled.spice"

# Conversion timing, in seconds
AWAKE = 2.2e-6
SAMPLE_DELAY = 2e-6
ENABLE_EDGE = 2e-9
SOURCE_EDGE = 10e-9
SLEEP_RANGE = (20e-9, 10e-6)
TIME_GRID = 1e-12
END_SLEEP = 1e-6

# Schedule of the long run
INPUT_RANGE = (0.9, 1.2)
COUNT = 1000
SEED = 1

# Three conversions of the convert testbench, first edge at 1 us
CONVERT_INPUTS = (1.2, 0.9, 1.05)
CONVERT_SLEEPS = (1e-6, 20e-9, 20e-9)

# Largest distance of a measured enable edge from its schedule
EDGE_TOLERANCE = 0.5e-9

# Record limits and bins
ERROR_LIMITS_MV = (1.0, 3.0)
PERCENTILES = ((1, "1st percentile"), (50, "median"), (99, "99th percentile"))
INPUT_BINS_V = (0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2)
SLEEP_BINS_NS = (20, 50, 100, 300, 1000, 3000, 10000)

COLUMNS = ("conversion", "sleep_ns", "input_v", "edge_us", "out_v", "error_mv",
           "static_mv", "settling_mv", "edge_out_v", "lowest_v")
STEPS = ("model", "convert", "conversions")
LOGS = {"model": "model.log", "convert": "convert.log", "conversions": "conversions.log"}


class MeasureError(ValueError):
    """A record or schedule from which no conversion can be measured."""


def say(text):
    print(f"conversions.py: {text}", file=sys.stderr, flush=True)


@dataclass
class Schedule:
    inputs: np.ndarray
    sleeps: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, dtype=float)
        self.sleeps = np.asarray(self.sleeps, dtype=float)
        if self.inputs.shape != self.sleeps.shape or self.inputs.ndim != 1 or not self.inputs.size:
            raise MeasureError("inputs and sleep times must be two lists of one length")
        if np.any(self.sleeps < SLEEP_RANGE[0]):
            raise MeasureError(f"a sleep time is shorter than {SLEEP_RANGE[0] * 1e9:g} ns")

    @property
    def rises(self):
        """Start of each enable rise, after the sleep that precedes it."""
        return np.cumsum(self.sleeps) + AWAKE * np.arange(self.sleeps.size)

    @property
    def falls(self):
        return self.rises + AWAKE

    @property
    def stop(self):
        return self.falls[-1] + END_SLEEP


def make_schedule(count=COUNT, seed=SEED):
    """Draw inputs uniformly and sleep times log-uniformly, on a 1 ps grid."""
    generator = np.random.default_rng(seed)
    inputs = generator.uniform(*INPUT_RANGE, count)
    sleeps = np.exp(generator.uniform(np.log(SLEEP_RANGE[0]), np.log(SLEEP_RANGE[1]), count))

    # Round onto the grid, then clip so that rounding never breaks the minimum sleep
    sleeps = np.clip(np.round(sleeps / TIME_GRID) * TIME_GRID, *SLEEP_RANGE)
    return Schedule(inputs, sleeps)


def nominal_edges(schedule):
    """Instant at which each enable edge crosses half the supply."""
    return schedule.rises + 0.5 * ENABLE_EDGE


def pwl_lines(name, positive, points):
    lines = [f"{name} {positive} 0 pwl("]
    for first in range(0, len(points), 4):
        pairs = points[first:first + 4]
        lines.append("+ " + " ".join(f"{time:.15g} {value:.12g}" for time, value in pairs))
    return lines + ["+ )"]


def source_points(schedule, vdd):
    """Return the (time, value) corners of the sensor and enable sources of a schedule."""
    sensor = [(0.0, schedule.inputs[0])]
    enable = [(0.0, 0.0)]
    samples = nominal_edges(schedule) + SAMPLE_DELAY
    for index, (rise, fall, sample) in enumerate(zip(schedule.rises, schedule.falls, samples)):

        # Step the sensor halfway through the sleep
        if index:
            step = rise - 0.5 * schedule.sleeps[index]
            sensor += [(step, schedule.inputs[index - 1]), (step + SOURCE_EDGE, schedule.inputs[index])]

        # Put a corner of EN on each sample instant, where OUT is read
        enable += [(rise, 0.0), (rise + ENABLE_EDGE, vdd), (sample, vdd), (fall, vdd),
                   (fall + ENABLE_EDGE, 0.0)]
    return sensor, enable


def source_lines(schedule, vdd):
    """Return the sensor and enable sources of a schedule and its stop time."""
    sensor, enable = source_points(schedule, vdd)
    return (pwl_lines("vsrc", "src", sensor) + pwl_lines("ven", "enp", enable)
            + [f".csparam tstop={schedule.stop:.15g}"])


def crossings(time, signal, threshold, rising):
    """Return the interpolated instants at which signal crosses threshold."""
    if rising:
        found = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    else:
        found = np.flatnonzero((signal[:-1] >= threshold) & (signal[1:] < threshold))
    fraction = (threshold - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def measure(time, enable, out, source, vdd, delay=SAMPLE_DELAY):
    """Return edges, samples, OUT, input, error (mV), OUT at the edge and lowest OUT of each conversion.

    A conversion starts where EN rises through half the supply, is sampled delay later,
    and its lowest OUT is taken from its edge to the next one or the end of the record.
    """
    time, enable, out, source = (np.asarray(array, dtype=float)
                                 for array in (time, enable, out, source))

    # Check the record
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("record needs at least two points")
    if any(array.shape != time.shape for array in (enable, out, source)):
        raise MeasureError("time, enable, output and input differ in length")
    if not all(np.isfinite(array).all() for array in (time, enable, out, source)):
        raise MeasureError("record holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    # Find the edges and refuse a sample that EN or the record does not reach
    threshold = 0.5 * vdd
    edges = crossings(time, enable, threshold, rising=True)
    if not edges.size:
        raise MeasureError(f"EN never rises through {threshold:.4g} V")
    samples = edges + delay
    falls = crossings(time, enable, threshold, rising=False)
    for index, (edge, sample) in enumerate(zip(edges, samples)):
        if sample > time[-1]:
            raise MeasureError(f"record ends at {time[-1] * 1e6:.6g} us, before the sample of "
                               f"conversion {index + 1} at {sample * 1e6:.6g} us")
        if np.any((falls > edge) & (falls <= sample)):
            raise MeasureError(f"EN falls before the sample of conversion {index + 1}")

    outs = np.interp(samples, time, out)
    inputs = np.interp(samples, time, source)

    # Take the lowest OUT from each edge, with OUT at the edge itself
    at_edges = np.interp(edges, time, out)
    lowest = at_edges.copy()
    starts = np.searchsorted(time, edges, side="right")
    ends = np.append(np.searchsorted(time, edges[1:], side="left"), time.size)
    for index, (start, end) in enumerate(zip(starts, ends)):
        if end > start:
            lowest[index] = min(lowest[index], out[start:end].min())

    return {"edges": edges, "samples": samples, "outs": outs, "inputs": inputs,
            "errors_mv": (outs - inputs) * 1e3, "at_edges": at_edges, "lowest": lowest}


def check_edges(edges, schedule):
    """Refuse measured edges that do not match the schedule one for one."""
    wanted = nominal_edges(schedule)
    if edges.size != wanted.size:
        raise MeasureError(f"record has {edges.size} enable edges, the schedule {wanted.size}")
    miss = np.abs(edges - wanted)
    worst = int(np.argmax(miss))
    if miss[worst] > EDGE_TOLERANCE:
        raise MeasureError(f"edge of conversion {worst + 1} at {edges[worst] * 1e6:.6g} us, "
                           f"scheduled at {wanted[worst] * 1e6:.6g} us")


def worst_index(values):
    """Index of the value farthest from zero, the first one on a tie."""
    return int(np.argmax(np.abs(np.asarray(values, dtype=float))))


# Corners and runs

def read_corner(config, name):
    """Return the supply and temperature of a corner from a configuration and its includes."""
    seen = set()

    def visit(file):
        file = Path(file)
        if file in seen:
            return None
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{file}: cannot read configuration ({error})") from None
        for corner in data.get("corner", []):
            if corner.get("name") == name:
                return corner
        return visit(data["include"]) if "include" in data else None

    corner = visit(config)
    if corner is None:
        raise MeasureError(f"no corner {name} in {config}")
    try:
        return float(corner["vdd"]), float(corner["temp"])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"corner {name} has no numeric vdd and temp") from None


def prelude(folder, vdd, temperature):
    return [".control", f"pre_osdi {(folder / 'punch_buffer.osdi').resolve()}", ".endc",
            f".include {(folder / 'model_card.spice').resolve()}",
            f".param vdd={vdd:.6g}", f".temp {temperature:.6g}"]


def load(path):
    """Return time, EN, OUT and the sensor voltage from the raw file of a conversion run."""
    plot = rawfile.read_raw(path, ("v(en)", "v(out)", "v(src)"))
    if plot.names[0].lower() != "time":
        raise MeasureError(f"{path}: plot '{plot.name}' is not a transient analysis")
    return plot.scale, plot["v(en)"], plot["v(out)"], plot["v(src)"]


def settled_curve(folder, lines):
    """Return the input sweep and OUT of the model held awake."""
    run_deck(folder, "settled", "punch-buffer model, settled follower", lines, SETTLED_DECK,
             ["settled.raw"])
    plot = rawfile.read_raw(folder / "settled.raw", ("v(src)", "v(out)"))
    source, out = plot["v(src)"], plot["v(out)"]
    if np.any(np.diff(source) <= 0):
        raise MeasureError("settled sweep input does not increase")
    return source, out


def simulate(folder, name, schedule, lines, vdd, settled):
    """Run a schedule through the model and return one row a conversion."""
    (folder / "schedule.spice").write_text("\n".join(source_lines(schedule, vdd)) + "\n")
    run_deck(folder, name, "punch-buffer model, duty-cycled conversions", lines, DECK,
             ["conversions.raw"])
    raw = folder / f"{name}.raw"
    shutil.move(folder / "conversions.raw", raw)

    time, enable, out, source = load(raw)
    found = measure(time, enable, out, source, vdd)
    check_edges(found["edges"], schedule)
    say(f"{name}: {time.size} points, {found['edges'].size} conversions measured")

    # Split the error into its static part and what is left of the settling
    inputs = found["inputs"]
    if inputs.min() < settled[0][0] or inputs.max() > settled[0][-1]:
        raise MeasureError("an input lies outside the settled sweep")
    final = np.interp(inputs, *settled)
    rows = []
    for index in range(inputs.size):
        rows.append({
            "conversion": index + 1,
            "sleep_ns": schedule.sleeps[index] * 1e9,
            "input_v": inputs[index],
            "edge_us": found["edges"][index] * 1e6,
            "out_v": found["outs"][index],
            "error_mv": found["errors_mv"][index],
            "static_mv": (final[index] - inputs[index]) * 1e3,
            "settling_mv": (found["outs"][index] - final[index]) * 1e3,
            "edge_out_v": found["at_edges"][index],
            "lowest_v": found["lowest"][index],
        })
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["conversion"]] + [f"{row[name]:.9g}" for name in COLUMNS[1:]])


def run(arguments):
    folder = Path(arguments.folder)
    vdd, temperature = read_corner(arguments.config, arguments.corner)
    for name in ("model_card.spice", "punch_buffer.osdi"):
        if not (folder / name).is_file():
            raise MeasureError(f"no {name} in {folder}: the model fit left none")
    lines = prelude(folder, vdd, temperature)

    say(f"{arguments.corner}: settled follower at {vdd:g} V, {temperature:g} C")
    settled = settled_curve(folder, lines)

    say(f"{arguments.corner}: three conversions of the convert testbench")
    three = simulate(folder, "three", Schedule(CONVERT_INPUTS, CONVERT_SLEEPS), lines, vdd, settled)
    write_rows(folder / "three.csv", three)
    for row in three:
        say(f"  input {row['input_v']:.4f} V, error {row['error_mv']:+.4f} mV")

    schedule = make_schedule(arguments.count, arguments.seed)
    say(f"{arguments.corner}: {arguments.count} conversions, seed {arguments.seed}, "
        f"{schedule.stop * 1e3:.4g} ms")
    rows = simulate(folder, "conversions", schedule, lines, vdd, settled)
    write_rows(folder / "conversions.csv", rows)

    errors = np.array([row["error_mv"] for row in rows])
    worst = worst_index(errors)
    say(f"{arguments.corner}: mean {errors.mean():+.4f} mV, sigma {errors.std():.4f} mV, "
        f"worst {errors[worst]:+.4f} mV at conversion {worst + 1}, "
        f"lowest OUT {min(row['lowest_v'] for row in rows):.5f} V")


# Record

def read_rows(path):
    """Return the columns of a conversion table as arrays."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    if not table or tuple(table[0]) != COLUMNS:
        raise RecordError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(table) < 2:
        raise RecordError(f"{path}: no conversion")
    values = []
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(row)} fields, expected {len(COLUMNS)}")
        values.append([finite_number(text, f"{path}, line {number}") for text in row])
    columns = dict(zip(COLUMNS, np.array(values).T))
    if not np.array_equal(columns["conversion"], np.arange(1, len(values) + 1)):
        raise RecordError(f"{path}: conversions are not numbered 1 to {len(values)}")
    return columns


def failure_reason(folder, step):
    """Return why a step of a corner failed, or None if it left its figures.

    A sign-off run that exits 1 with a missed row has still measured, as in the crossing record.
    """
    exit_file = folder / f"{step}.exit"
    if not exit_file.is_file():
        return "not run"
    status = exit_file.read_text().strip()
    log = folder / LOGS[step]
    text = log.read_text(errors="replace") if log.is_file() else ""
    if status == "0" or (status == "1" and re.search(r"^row \S+, missed", text, re.MULTILINE)):
        return None
    errors = [line.strip() for line in text.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    if not errors:
        return f"exit {status}"

    # Keep the message after its last "error:" and drop the log files it points to
    message = re.split(r"\berror:\s*", errors[-1], flags=re.IGNORECASE)[-1]
    message = re.sub(r"[,;]?\s*see \S+", "", message).strip()
    return f"exit {status}, {message}"


def read_convert(folder, corner):
    """Return the figures that the convert testbench printed for a corner."""
    text = (folder / LOGS["convert"]).read_text(errors="replace")
    found = re.findall(rf"^convert {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{folder}: expected one figure line of convert at {corner}, "
                          f"found {len(found)}")
    figures = parse_figures(found[0], f"{folder / LOGS['convert']}")
    missing = [name for name in ("error1_mv", "error2_mv", "error3_mv", "error_mv", "out_min_v")
               if name not in figures]
    if missing:
        raise RecordError(f"{folder}: convert at {corner} printed no {', '.join(missing)}")
    return figures


def read_agreement(folder):
    """Return the verdict line of the model row, if the fit printed one."""
    text = (folder / LOGS["model"]).read_text(errors="replace")
    found = re.findall(r"^row model_agreement, (.*)$", text, re.MULTILINE)
    return found[-1] if found else None


@dataclass
class CornerResult:
    name: str
    failures: dict
    convert: dict | None
    agreement: str | None
    three: dict | None
    rows: dict | None


def read_result(folder, name):
    folder = Path(folder)
    if not folder.is_dir():
        return CornerResult(name, {"model": "not run"}, None, None, None, None)
    failures = {step: reason for step in STEPS if (reason := failure_reason(folder, step))}
    convert = read_convert(folder, name) if "convert" not in failures else None
    agreement = read_agreement(folder) if (folder / LOGS["model"]).is_file() else None
    three = rows = None
    if "conversions" not in failures:
        three = read_rows(folder / "three.csv")
        rows = read_rows(folder / "conversions.csv")
    return CornerResult(name, failures, convert, agreement, three, rows)


def statistics(errors):
    worst = worst_index(errors)
    values = {"count": errors.size, "mean": errors.mean(), "sigma": errors.std(),
              "worst": errors[worst], "worst_at": worst + 1}
    for percentile, _ in PERCENTILES:
        values[f"p{percentile}"] = np.percentile(errors, percentile)
    for limit in ERROR_LIMITS_MV:
        values[f"above_{limit:g}"] = int(np.sum(np.abs(errors) > limit))
    return values


def binned_rows(values, bins, errors, settling, unit, edge_out=None):
    """Return count, mean and worst error (mV), worst settling remainder (uV) and, if given,
    the highest OUT at the edge (V) in each bin."""
    rows = []
    placed = 0
    for index, (low, high) in enumerate(zip(bins[:-1], bins[1:])):
        last = index == len(bins) - 2
        inside = (values >= low) & ((values <= high) if last else (values < high))
        placed += int(inside.sum())
        label = f"{low:g} to {high:g} {unit}"
        if not inside.any():
            rows.append([label, "0", "", "", ""] + ([""] if edge_out is not None else []))
            continue
        part, rest = errors[inside], settling[inside]
        row = [label, str(int(inside.sum())), fixed(part.mean(), 4),
               fixed(part[worst_index(part)], 4), fixed(rest[worst_index(rest)] * 1e3, 3)]
        if edge_out is not None:
            row.append(fixed(edge_out[inside].max(), 4))
        rows.append(row)
    if placed != values.size:
        raise RecordError(f"{values.size - placed} values lie outside the bins {bins[0]:g} to "
                          f"{bins[-1]:g} {unit}")
    return rows


def summary_row(result):
    if result.rows is None:
        row = [result.name, "failed"] + [""] * (3 + len(PERCENTILES) + len(ERROR_LIMITS_MV))
    else:
        values = statistics(result.rows["error_mv"])
        row = [result.name, str(values["count"]), fixed(values["mean"], 4), fixed(values["sigma"], 4)]
        row += [fixed(values[f"p{percentile}"], 4) for percentile, _ in PERCENTILES]
        row += [fixed(values["worst"], 4)]
        row += [str(values[f"above_{limit:g}"]) for limit in ERROR_LIMITS_MV]
    transistor = fixed(result.convert["error_mv"], 3) if result.convert else "failed"
    return row + [transistor]


def corner_section(result, conditions):
    lines = heading(f"{result.name} ({conditions})" if conditions else result.name, "-")

    # State the model fit and every failed step first
    model = result.failures.get("model")
    if model == "not run":
        lines.append("The model fit was not run.")
    elif model:
        lines.append(f"The model fit failed ({model}).")
    elif result.agreement:
        lines.append(f"The model fit ran, and its wake-up row was {result.agreement}.")
    for step, title in (("convert", "The convert testbench"), ("conversions", "The conversion run")):
        if step in result.failures:
            lines.append(f"{title} failed ({result.failures[step]}).")
    lines.append("")
    if result.rows is None:
        return lines

    rows = result.rows
    errors, settling = rows["error_mv"], rows["settling_mv"]
    static = rows["static_mv"]
    lowest = int(np.argmin(rows["lowest_v"]))
    highest = int(np.argmax(rows["edge_out_v"]))
    worst = worst_index(errors)
    lines += [
        f"The worst error is {fixed(errors[worst], 4)} mV at conversion {worst + 1} "
        f"(input {fixed(rows['input_v'][worst], 4)} V, after {fixed(rows['sleep_ns'][worst], 1)} ns "
        f"of sleep). The static part of the error runs from {fixed(static.min(), 4)} to "
        f"{fixed(static.max(), 4)} mV over the inputs of the run, and the settling remainder "
        f"from {fixed(settling.min() * 1e3, 3)} to {fixed(settling.max() * 1e3, 3)} uV. "
        f"The lowest OUT is {fixed(rows['lowest_v'][lowest], 4)} V, at conversion {lowest + 1}. "
        f"OUT at the EN edge is at most {fixed(rows['edge_out_v'][highest], 4)} V, at conversion "
        f"{highest + 1} after {fixed(rows['sleep_ns'][highest], 1)} ns of sleep.",
        ""]

    header = ["conversions", "mean error (mV)", "worst error (mV)", "worst settling remainder (uV)"]
    lines += list_table(["input"] + header,
                        binned_rows(rows["input_v"], INPUT_BINS_V, errors, settling, "V"),
                        "Error against input level")

    # Keep the first conversion, which starts from the operating point, out of the sleep bins
    later = rows["conversion"] > 1
    sleep_rows = binned_rows(rows["sleep_ns"][later], SLEEP_BINS_NS, errors[later],
                             settling[later], "ns", rows["edge_out_v"][later])
    first = [["from the operating point", "1", fixed(errors[0], 4), fixed(errors[0], 4),
              fixed(settling[0] * 1e3, 3), fixed(rows["edge_out_v"][0], 4)]]
    lines += list_table(["preceding sleep"] + header + ["highest OUT at the edge (V)"],
                        sleep_rows + first, "Error against the preceding sleep time")

    # Set the model beside the transistors on the convert testbench's own stimulus
    three = result.three
    convert = result.convert
    table = []
    for index in range(3):
        transistor = fixed(convert[f"error{index + 1}_mv"], 4) if convert else "failed"
        table.append([fixed(three["input_v"][index], 3), transistor, fixed(three["error_mv"][index], 4)])
    table.append(["lowest OUT (V)", fixed(convert["out_min_v"], 4) if convert else "failed",
                  fixed(three["lowest_v"].min(), 4)])
    lines += list_table(["input (V)", "transistors, absolute error (mV)", "model, error (mV)"],
                        table, "Three conversions of the convert testbench")
    return lines


def render(results, corners, count_wanted, seed, date, commit, command):
    lines = heading("Duty-cycled conversions of the model", "=")
    lines += [
        f"This record was generated by ``{command}`` on {date} at commit {commit}.",
        "",
        "At each corner the Verilog-A model is fitted to the transistors by the model "
        "testbench, and the fitted model is run through one fixed schedule of "
        f"{count_wanted} conversions (seed {seed}). Each conversion starts from sleep. "
        f"EN rises with a {ENABLE_EDGE * 1e9:g} ns edge through 200 Ohm, OUT is sampled "
        f"{SAMPLE_DELAY * 1e6:g} us after EN crosses half the supply, and EN falls "
        f"{AWAKE * 1e6:g} us after it began to rise. The input of each conversion is drawn "
        f"uniformly from {INPUT_RANGE[0]:g} to {INPUT_RANGE[1]:g} V, and the sensor behind "
        f"10 kOhm steps to it halfway through the preceding sleep with a {SOURCE_EDGE * 1e9:g} ns "
        "edge. The sleep, from the start of the EN fall to the start of the next rise, is "
        f"drawn log-uniformly from {SLEEP_RANGE[0] * 1e9:g} ns to {SLEEP_RANGE[1] * 1e6:g} us "
        "and rounded to 1 ps. The first conversion starts from the sleeping operating point. "
        "The whole schedule is one transient run.",
        "",
        "The error is OUT minus the sensor voltage at the sampling instant, in mV, as in "
        "the convert testbench but with its sign. The settled value is OUT of the same model "
        "held awake at that input. It splits the error into a static part (settled value "
        "minus input) and a settling remainder (OUT minus settled value). The lowest OUT is "
        "taken from each EN edge to the next. OUT at the EN edge shows how far the hold "
        "switch has brought OUT back to VPRE (0.9 V) in the sleep before. Percentiles are "
        "linear between ranked samples, and the standard deviation is that of the "
        f"population. The function rows of the specification allow {ERROR_LIMITS_MV[1]:g} mV.",
        "",
        "These are model figures. The model carries the systematic offset and finite gain "
        "fitted to the transistors at each corner, but no offset mismatch and no noise, so "
        "the spread below is not that of a real buffer. The transistors' own error comes "
        "from the convert testbench, three conversions at 1.2, 0.9 and 1.05 V with the "
        "shortest sleep, which prints the absolute error.",
        "",
    ]
    lines += list_table(["corner", "conditions"],
                        [[result.name, corners.get(result.name, "")] for result in results],
                        "Corners")

    header = ["corner", "conversions", "mean (mV)", "sigma (mV)"]
    header += [f"{title} (mV)" for _, title in PERCENTILES]
    header += ["worst (mV)"] + [f"above {limit:g} mV" for limit in ERROR_LIMITS_MV]
    header += ["transistors, worst of three (mV)"]
    lines += list_table(header, [summary_row(result) for result in results],
                        "Error at the sampling instant")

    for result in results:
        lines += corner_section(result, corners.get(result.name, ""))
    return "\n".join(lines).rstrip("\n") + "\n"


def record(arguments):
    check_stamp(arguments)
    corners = read_corners(arguments.config)
    names = arguments.corners.split()
    if not names:
        raise RecordError("no corner given")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise RecordError(f"corners not in {arguments.config}: {', '.join(unknown)}")

    # Read every corner before anything is written
    results = []
    for name in names:
        result = read_result(Path(arguments.folder) / name, name)
        state = (f"{len(result.rows['error_mv'])} conversions" if result.rows is not None
                 else "failed")
        failed = ", ".join(f"{step} failed" for step in result.failures)
        say(f"{name}: {state}{', ' + failed if failed else ''}")
        results.append(result)

    text = render(results, corners, arguments.count, arguments.seed, arguments.date,
                  arguments.commit.strip(), arguments.command)
    write_atomic(arguments.record, text)
    say(f"wrote {arguments.record}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="conversions.py", description="Run the fitted model through duty-cycled conversions.")
    commands = parser.add_subparsers(dest="action", required=True)

    runner = commands.add_parser("run", help="run the conversions at one corner")
    runner.add_argument("config", help="sign-off configuration that holds the corner")
    runner.add_argument("corner", help="corner name")
    runner.add_argument("folder", help="folder with model_card.spice and punch_buffer.osdi")
    runner.add_argument("--count", type=int, default=COUNT, help="number of conversions")
    runner.add_argument("--seed", type=int, default=SEED, help="seed of the schedule")

    writer = commands.add_parser("record", help="write the record of every corner")
    writer.add_argument("config", help="sign-off configuration that holds the corners")
    writer.add_argument("folder", help="folder with one folder a corner")
    writer.add_argument("record", help="reStructuredText record to write")
    writer.add_argument("--corners", required=True, help="corner names, separated by spaces")
    writer.add_argument("--count", type=int, default=COUNT, help="number of conversions a corner")
    writer.add_argument("--seed", type=int, default=SEED, help="seed of the schedule")
    writer.add_argument("--command", default="make conversions", help="command that ran the corners")
    add_stamp_arguments(writer)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.action == "run":
            if arguments.count < 1:
                raise MeasureError("count must be at least 1")
            run(arguments)
        else:
            record(arguments)
    except (MeasureError, RecordError, BenchError, rawfile.RawError, OSError) as error:
        print(f"conversions.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
